# ============================================================================
# fullscale.tcl  transfer line of the converter from DAC residues
# ============================================================================
# With the bottom plates set for code c (bits 9 to 1, D0 = c & 1), the held
# top plate is left at r = g v - ((c - D0) - 511) LSB. The output code is
# floor(x) of a continuous x = (c - D0) + 1 + r / LSB, which is v / LSB + 512
# for an ideal converter. Two inputs give the line x = slope v + intercept.

namespace eval fullscale {}

proc fullscale::position {code residue lsb} {
    foreach {value what} [list $code code $residue residue $lsb lsb] {
        if {![string is double -strict $value]} {
            error "fullscale: $what is not a number: '$value'"
        }
    }
    if {$lsb <= 0} {
        error "fullscale: the LSB must be positive, not $lsb"
    }
    if {$code != int($code) || $code < 0 || $code > 1023} {
        error "fullscale: $code is not a code of 0 to 1023"
    }
    set code [expr {int($code)}]
    return [expr {($code - ($code & 1)) + 1 + $residue / $lsb}]
}

# Returns {slope intercept}: x per volt, and x at zero input
proc fullscale::line {first second lsb} {
    lassign $first code1 input1 residue1
    lassign $second code2 input2 residue2
    if {$input1 == $input2} {
        error "fullscale: the two inputs are equal"
    }
    set x1 [position $code1 $residue1 $lsb]
    set x2 [position $code2 $residue2 $lsb]
    set slope [expr {($x2 - $x1) / ($input2 - $input1)}]
    if {$slope <= 0} {
        error "fullscale: the transfer does not rise ($x1 at $input1 V, $x2 at $input2 V)"
    }
    return [list $slope [expr {$x1 - $slope * $input1}]]
}

# Differential input at the centre of a code on that line
proc fullscale::centre {code line} {
    lassign $line slope intercept
    return [expr {($code + 0.5 - $intercept) / $slope}]
}

# Bottom-plate pattern of a code: {hi lo}, 10-bit masks, bit 0 never set
proc fullscale::pattern {code} {
    set lo [expr {$code & 0x3fe}]
    set hi [expr {~$code & 0x3fe}]
    return [list $hi $lo]
}
