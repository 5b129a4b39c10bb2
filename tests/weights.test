# ============================================================================
# weights.test  known-answer tests of the bit weights and transitions
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas weights.tcl]

set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] odisar-weights-[pid]]
file mkdir $scratch

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc nominal {} {
    return [weights::read [file join $::cases weights_nominal.params]]
}

# Every unit of the bits in heavy, on both sides, made heavier by factor
proc heavier {parameters bits factor} {
    foreach side {p n} offset {0 10} {
        foreach bit $bits {
            set node [expr {$bit >= 6 ? "x$side" : "y$side"}]
            set key "$node [expr {$offset + $bit}]"
            dict set parameters couple $key [expr {[dict get $parameters couple $key] * $factor}]
        }
    }
    return $parameters
}

proc write_case {name text} {
    set path [file join $::scratch $name]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

# ----------------------------------------------------------------------------
# Calibrated lower node
# ----------------------------------------------------------------------------

test weights-zero {the lower segment of 32 units matches bit 6 at C_Y = 32 C_B, 4 fF over 1500 fF} -body {
    near [weights::calibrated_trim [nominal]] 4.0 1e-6
} -result 1

test weights-zero-sides {each side's own lower total counts: 1496 and 1500 fF need 6 fF on each, to first order} -body {
    set parameters [nominal]
    dict set parameters values total_y0p 1496.0
    format %.2f [weights::calibrated_trim $parameters]
} -result 6.00

test weights-ideal {equal units give no weight error and no transition error} -body {
    set errors [weights::errors [nominal]]
    set transitions [weights::transitions $errors]
    set largest 0.0
    foreach value [concat [dict values $errors] [dict values $transitions]] {
        set largest [expr {max($largest, abs($value))}]
    }
    expr {$largest < 1e-9 && [dict size $transitions] == 15}
} -result 1

# ----------------------------------------------------------------------------
# Upper weights
# ----------------------------------------------------------------------------

test weights-bit9 {bit 9 heavy by 0.4 % weighs 1.024 LSB more and widens code 511 alone} -body {
    set errors [weights::errors [heavier [nominal] 9 1.004]]
    set transitions [weights::transitions $errors]
    set others 0.0
    dict for {code value} $transitions {
        if {$code != 512} {
            set others [expr {max($others, abs($value))}]
        }
    }
    list [near [dict get $errors 9] 1.024 1e-6] [near [dict get $errors 8] 0.0 1e-9] \
        [near [dict get $transitions 512] 1.024 1e-6] [expr {$others < 1e-9}]
} -result {1 1 1 1}

test weights-bit7 {bit 7 heavy widens the codes below odd multiples of 128 and narrows those below 256, 512 and 768} -body {
    set errors [weights::errors [heavier [nominal] 7 1.01]]
    set transitions [weights::transitions $errors]
    list [near [dict get $errors 7] 0.64 1e-6] \
        [lmap code {128 384 640 896 256 512 768 64 192} {format %.3f [dict get $transitions $code]}]
} -result {1 {0.640 0.640 0.640 0.640 -0.640 -0.640 -0.640 0.000 0.000}}

test weights-bit6 {a heavy bit 6 makes every other upper bit light against it} -body {
    set errors [weights::errors [heavier [nominal] 6 1.01]]
    lmap bit {9 8 7 6} {format %.3f [dict get $errors $bit]}
} -result {-2.535 -1.267 -0.634 0.000}

test weights-lower {a lower bit 5 heavy by 1 % is trimmed with its segment to 16.080 LSB, bit 4 to 7.960} -body {
    set errors [weights::errors [heavier [nominal] 5 1.01]]
    list [format %.4f [dict get $errors 5]] [format %.4f [dict get $errors 4]] \
        [near [expr {[dict get $errors 5] + [dict get $errors 4] + [dict get $errors 3] \
            + [dict get $errors 2] + [dict get $errors 1] + [dict get $errors 0]}] 0.0 1e-9]
} -result {0.0796 -0.0398 1}

test weights-cross {a bit 9 plate that also couples the other top plate loses that coupling from its step} -body {
    set parameters [nominal]
    dict set parameters couple "xn 9" [expr {0.01 * 275.6}]
    dict set parameters couple "xp 19" [expr {0.01 * 275.6}]
    format %.3f [dict get [weights::errors $parameters] 9]
} -result -2.560

# ----------------------------------------------------------------------------
# Worst
# ----------------------------------------------------------------------------

test weights-worst-first {the larger magnitude comes first} -body {
    weights::worst {64 -0.5 128 0.3}
} -result -0.5

test weights-worst-second {the larger magnitude comes second} -body {
    weights::worst {64 0.3 128 -0.5}
} -result -0.5

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

test weights-missing {a missing parameter file fails} -body {
    weights::read [file join $scratch none.params]
} -returnCodes error -match glob -result {*cannot read*}

test weights-no-bridge {a file without the bridge fails} -body {
    weights::errors [weights::read [write_case nobridge.params "total_xp 620\ntotal_xn 620\ntotal_y0p 1500\ntotal_y0n 1500\nbridge_p 47\ncouple xp 6 34.45 34.45 1 16\n"]]
} -returnCodes error -match glob -result {*has no bridge_n*}

test weights-garbled {a coupling that is not a number fails} -body {
    weights::read [write_case garbled.params "total_xp 620\ntotal_xn 620\ntotal_y0p 1500\ntotal_y0n 1500\nbridge_p 47\nbridge_n 47\ncouple xp 6 3x.45 34.45 1 16\n"]
} -returnCodes error -match glob -result {*bad couple line*}

test weights-garbled-total {a total that is not a number fails} -body {
    weights::read [write_case total.params "total_xp 6x0\ncouple xp 6 34.45 34.45 1 16\n"]
} -returnCodes error -match glob -result {*bad line*}

test weights-bad-node {a coupling to an unknown node fails} -body {
    weights::read [write_case node.params "total_xp 620\ntotal_xn 620\ntotal_y0p 1500\ntotal_y0n 1500\nbridge_p 47\nbridge_n 47\ncouple zp 6 34.45 34.45 1 16\n"]
} -returnCodes error -match glob -result {*bad couple line*}

test weights-no-reference {an array without bit 6 fails} -body {
    set parameters [nominal]
    dict unset parameters couple "xp 6"
    dict unset parameters couple "xn 16"
    weights::errors $parameters
} -returnCodes error -match glob -result {*keeps its sign*}

file delete -force $scratch
cleanupTests
