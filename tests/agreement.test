# ============================================================================
# agreement.test  known-answer tests of the model-against-transistor figures
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] odisar-agreement-[pid]]
file mkdir $scratch
source [file join $root meas agreement.tcl]
source [file join $root model params.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc write {name text} {
    global scratch
    set path [file join $scratch $name]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

# ----------------------------------------------------------------------------
# Residues
# ----------------------------------------------------------------------------

# Differences of +0.05, 0 and -0.1 LSB at a 2 mV LSB
set transistor {1.0e-3 -2.0e-3 0.5e-3}
set model      {1.1e-3 -2.0e-3 0.3e-3}

test residues-1 {the largest difference, its sign and place} -body {
    set result [agreement::residues $transistor $model 2e-3]
    list [dict get $result count] [near [dict get $result worst_lsb] 0.1 1e-9] \
        [near [dict get $result worst_signed_lsb] -0.1 1e-9] [dict get $result worst_index] \
        [near [lindex [dict get $result differences] 0] 0.05 1e-9]
} -result {3 1 1 2 1}

test residues-first {the largest difference found first} -body {
    set result [agreement::residues [lreverse $transistor] [lreverse $model] 2e-3]
    list [near [dict get $result worst_lsb] 0.1 1e-9] [dict get $result worst_index]
} -result {1 0}

test residues-scale {half the LSB doubles the difference} -body {
    near [dict get [agreement::residues $transistor $model 1e-3] worst_lsb] 0.2 1e-9
} -result 1

test residues-sign {model above the transistors reads positive} -body {
    near [dict get [agreement::residues {0.0} {0.4e-3} 2e-3] worst_signed_lsb] 0.2 1e-9
} -result 1

test residues-equal {equal residues differ by nothing} -body {
    dict get [agreement::residues $transistor $transistor 2e-3] worst_lsb
} -result 0.0

test residues-bad-length {unequal counts fail} -body {
    agreement::residues $transistor [lrange $model 0 1] 2e-3
} -returnCodes error -match glob -result {*3 transistor residues against 2*}

test residues-bad-garbled {a garbled residue fails} -body {
    agreement::residues $transistor {1.1e-3 x 0.3e-3} 2e-3
} -returnCodes error -match glob -result {*not a number*}

test residues-bad-empty {no residues fail} -body {
    agreement::residues {} {} 2e-3
} -returnCodes error -match glob -result {*no transistor residues*}

test residues-bad-lsb {an LSB of zero fails} -body {
    agreement::residues $transistor $model 0
} -returnCodes error -match glob -result {*positive*}

# ----------------------------------------------------------------------------
# Full scale
# ----------------------------------------------------------------------------

test fullscale-1 {a model 0.2 % short reads -0.2 %} -body {
    list [near [agreement::fullscale 1.0 0.998] -0.2 1e-9] [near [agreement::fullscale 0.998 1.0] 0.2004 1e-4]
} -result {1 1}

test fullscale-bad {a garbled or negative full scale fails} -body {
    list [catch {agreement::fullscale 1.0 x}] [catch {agreement::fullscale -1.0 1.0}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Node fit
# ----------------------------------------------------------------------------

# Levels of a node run for known totals. Each side: X, Y and bridge in fF,
# and the couplings of its X and Y to the bit-9 and bit-5 plates of both
# sides. The p plates move up 0.6 V and the n plates down.
set sides {
    p {cx 650.0 cy 1300.0 cb 54.0}
    n {cx 656.0 cy 1310.0 cb 55.0}
}
set couplings [dict create \
    "xp 9" {280.0 275.0 8 16.0} "xp 19" {1.0 0.0 0 16.0} "yp 9" {0.5 0.0 0 16.0} \
    "yp 5" {551.0 550.0 16 16.0} "xp 5" {0.2 0.0 0 16.0} \
    "xn 19" {279.0 275.0 8 16.0} "xn 9" {0.8 0.0 0 16.0} \
    "yn 15" {552.0 550.0 16 16.0} "yn 5" {0.3 0.0 0 16.0}]

proc levels {sides couplings} {
    set steps [dict create]
    foreach side {p n} {
        dict with sides $side {}
        set det [expr {$cx * $cy - $cb * $cb}]
        foreach step {1 2} own [list 9 5] other [list 19 15] {
            foreach node [list x$side y$side] {
                set q($node) 0.0
                foreach plate [list $own $other] move {0.6 -0.6} {
                    if {[dict exists $couplings "$node $plate"]} {
                        set q($node) [expr {$q($node) + $move * [lindex [dict get $couplings "$node $plate"] 0]}]
                    }
                }
            }
            set dx($step) [expr {($cy * $q(x$side) + $cb * $q(y$side)) / $det}]
            set dy($step) [expr {($cb * $q(x$side) + $cx * $q(y$side)) / $det}]
        }
        set high [expr {$side eq "p" ? 1.2 : 0.0}]
        set x0 0.6
        set y0 0.6
        dict set steps $side [dict create x0 $x0 y0 $y0 b0 0.6 \
            x1 [expr {$x0 + $dx(1)}] y1 [expr {$y0 + $dy(1)}] b1 $high c0 0.6 \
            x2 [expr {$x0 + $dx(1) + $dx(2)}] y2 [expr {$y0 + $dy(1) + $dy(2)}] c1 $high]
    }
    return $steps
}

test node-fit-1 {both sides' totals come back, each its own} -body {
    set result [params::node_fit [levels $sides $couplings] $couplings]
    list [near [dict get $result cxp] 650.0 1e-6] [near [dict get $result cyp] 1300.0 1e-6] \
        [near [dict get $result cbp] 54.0 1e-6] [near [dict get $result cxn] 656.0 1e-6] \
        [near [dict get $result cyn] 1310.0 1e-6] [near [dict get $result cbn] 55.0 1e-6] \
        [near [dict get $result cx] 653.0 1e-6]
} -result {1 1 1 1 1 1 1}

test node-fit-step {the differential MSB step of the run} -body {
    set steps [levels $sides $couplings]
    set result [params::node_fit $steps $couplings]
    set expected [expr {([dict get $steps p x1] - 0.6) - ([dict get $steps n x1] - 0.6)}]
    list [near [dict get $result dmsb] $expected 1e-12] [expr {$expected > 0.5}]
} -result {1 1}

# Totals twice as large take the same charges in half the step
test node-fit-double {twice the totals come back twice} -body {
    set double [dict map {side values} $sides {dict map {name value} $values {expr {2 * $value}}}]
    set result [params::node_fit [levels $double $couplings] $couplings]
    list [near [dict get $result cxp] 1300.0 1e-6] [near [dict get $result cbn] 110.0 1e-6]
} -result {1 1}

test node-fit-bad-missing {a missing level fails} -body {
    set steps [levels $sides $couplings]
    dict unset steps n y2
    params::node_fit $steps $couplings
} -returnCodes error -match glob -result {*no level y2 of side n*}

test node-fit-bad-garbled {a garbled level fails} -body {
    set steps [levels $sides $couplings]
    dict set steps p x1 0.8x
    params::node_fit $steps $couplings
} -returnCodes error -match glob -result {*not a number*}

test node-fit-bad-sense {a side that moves the wrong way fails} -body {
    set steps [levels $sides $couplings]
    set swapped [dict create p [dict get $steps n] n [dict get $steps p]]
    params::node_fit $swapped $couplings
} -returnCodes error -match glob -result {*do not all move*}

# ----------------------------------------------------------------------------
# Full scale of a parameter file
# ----------------------------------------------------------------------------

# Both sides 600 fF on X, Y 1200 fF at code 0 with 10 fF a trim code, a
# 50 fF bridge and 280 fF of bit 9 on X; each side steps by
# 0.6 (Y 280) / (X Y - 50^2)
proc parameter_text {xn} {
    set text "vref 1.2\nvcm 0.6\n# comment line\ntotal_xp 600\ntotal_xn $xn\n"
    append text "total_y0p 1200\ntotal_y0n 1200\nbridge_p 50\nbridge_n 50\n"
    for {set bit 0} {$bit < 7} {incr bit} {
        append text "trim_step$bit [expr {10.0 * (1 << $bit)}]\n"
    }
    append text "couple xp 9 280 275 8 16.0\ncouple xn 19 280 275 8 16.0\n"
    return $text
}

proc side_step {x y} {
    expr {0.6 * $y * 280.0 / ($x * $y - 2500.0)}
}

test file-step-1 {the MSB step of a parameter file, codes 0 and 127} -body {
    set contents [weights::read [write even.params [parameter_text 600]]]
    list [near [params::file_step $contents 0] [expr {2 * [side_step 600.0 1200.0]}] 1e-12] \
        [near [params::file_step $contents 127] [expr {2 * [side_step 600.0 2470.0]}] 1e-12]
} -result {1 1}

test file-step-sides {a heavier n side steps less on its own side} -body {
    set contents [weights::read [write heavy.params [parameter_text 606]]]
    near [params::file_step $contents 0] [expr {[side_step 600.0 1200.0] + [side_step 606.0 1200.0]}] 1e-12
} -result 1

test file-step-bad-missing {a file without the n side fails} -body {
    params::file_step [weights::read [write short.params [string map {"total_xn 600\n" ""} [parameter_text 600]]]] 0
} -returnCodes error -match glob -result {*no total_xn*}

test file-step-bad-garbled {a garbled line fails} -body {
    weights::read [write garbled.params [string map {"bridge_n 50" "bridge_n 5x0"} [parameter_text 600]]]
} -returnCodes error -match glob -result {*bad line*}

test file-step-bad-none {a missing file fails} -body {
    weights::read [file join $scratch none.params]
} -returnCodes error -match glob -result {*cannot read*}

file delete -force $scratch
cleanupTests
