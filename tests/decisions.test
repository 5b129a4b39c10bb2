# ============================================================================
# decisions.test  known-answer tests of the decision and kick measurement
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] odisar-decisions-[pid]]
file mkdir $scratch
source [file join $root meas decisions.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# ----------------------------------------------------------------------------
# Synthetic conversions
# ----------------------------------------------------------------------------

# One clock cycle of 125 ns for each evaluation {residue_mv decision kick_mv
# enabled}. clk rises at k * 125 ns and falls from 62.5 ns to 63.5 ns. The
# array step lands 1 ns after the rising edge, so the plates hold a value 50
# mV away until then. From the falling edge the plates take the kick
# linearly over 1 ns together with a 20 mV common-mode lift, while the mean
# of side_p and side_n reaches 0.2 V at 64 ns, exactly when the kick peaks.
# The kick falls to a quarter at 65 ns and is gone at 66 ns. comp_out settles to the decision at 66 ns. The file is written
# as wrdata writes it, a time before every value.
proc synthesize {path evaluations {vdd 1.8} {flat 0}} {
    set rows {}
    set decision 0
    set k 0
    foreach evaluation $evaluations {
        lassign $evaluation residue_mv next kick_mv enabled
        set t0 [expr {$k * 125e-9}]
        set r [expr {$residue_mv * 1e-3}]
        set kick [expr {$kick_mv * 1e-3}]
        set en [expr {$enabled ? $vdd : 0.0}]
        set ramp [expr {$flat ? 0.1 : 0.4}]
        # time clk comp_en comp_out differential common side
        foreach point [list \
            [list 0.0     0.0  $en $decision [expr {$r + 0.05}] 0.0  0.0] \
            [list 1e-9    $vdd $en $decision $r 0.0  0.0] \
            [list 62.5e-9 $vdd $en $decision $r 0.0  0.0] \
            [list 63e-9   [expr {$vdd / 2}] $en $decision $r 0.0  0.0] \
            [list 63.5e-9 0.0  $en $decision [expr {$r + $kick / 2}] 0.01 [expr {$ramp / 4}]] \
            [list 64e-9   0.0  $en $decision [expr {$r + $kick}] 0.02 [expr {$ramp / 2}]] \
            [list 65e-9   0.0  $en $decision [expr {$r + $kick / 4}] 0.02 $ramp] \
            [list 66e-9   0.0  $en $next $r 0.02 [expr {$flat ? $ramp : $vdd}]] \
            [list 124.9e-9 0.0 $en $next $r 0.02 [expr {$flat ? $ramp : $vdd}]]] {
            lassign $point dt clk comp_en out differential common side
            set t [expr {$t0 + $dt}]
            set xp [expr {0.6 + $common + $differential / 2}]
            set xn [expr {0.6 + $common - $differential / 2}]
            lappend rows [list $t $clk $comp_en $out $xp $xn $side $side]
        }
        set decision $next
        incr k
    }
    set t [expr {$k * 125e-9}]
    lappend rows [list $t 0.0 0.0 $decision 0.6 0.6 0.0 0.0]
    lappend rows [list [expr {$t + 1e-9}] $vdd 0.0 $decision 0.6 0.6 0.0 0.0]
    set file [open $path w]
    foreach row $rows {
        set time [lindex $row 0]
        set line {}
        foreach value [lrange $row 1 end] {
            lappend line [format %.12g $time] [format %.9g $value]
        }
        puts $file [join $line " "]
    }
    close $file
    return $path
}

proc judge {name evaluations {per_frame ""} {frames ""}} {
    global scratch
    set path [synthesize [file join $scratch $name.txt] $evaluations]
    if {$per_frame eq ""} {
        set per_frame [llength [lsearch -all -index 3 $evaluations 1]]
    }
    if {$frames eq ""} {
        set frames [list [list 0.0 [expr {[llength $evaluations] * 125e-9}]]]
    }
    decisions::judge [decisions::read_table $path] $frames 1.8 $per_frame
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

test decisions-1 {correct decisions and a known kick spread} {
    set result [judge known {{1.0 1 0.5 1} {-1.0 0 0.5 1} {2.0 1 0.5 1} {-3.0 0 2.0 1} {0.4 1 0.5 1}}]
    list [dict get $result evaluations] [dict get $result wrong_decisions] \
         [near [dict get $result kick_median_mv] 0.5 1e-6] \
         [near [dict get $result kick_mv] 1.5 1e-6] \
         [near [dict get $result kick_time] 438e-9 1e-12]
} {5 0 1 1 1}

test decisions-2 {wrong decisions are counted with their residues} {
    set result [judge wrong {{-1.88 1 0.0 1} {2.12 0 0.0 1} {3.0 1 0.0 1} {-0.5 0 0.0 1}}]
    set wrong [dict get $result wrong]
    list [dict get $result wrong_decisions] \
         [near [lindex $wrong 0 1] -1.88 1e-6] [lindex $wrong 0 2] \
         [near [lindex $wrong 1 1] 2.12 1e-6] [lindex $wrong 1 2]
} {2 1 1 1 0}

test decisions-3 {a swapped sign makes every decision wrong} {
    set result [judge swapped {{1.0 0 0.0 1} {-1.0 1 0.0 1} {2.0 0 0.0 1}}]
    dict get $result wrong_decisions
} 3

# The kick is read where the integration is half way, 1 ns after the falling
# edge. A reading half a nanosecond early or late gives half or less.
test decisions-4 {kick read at the forming point, in millivolts} {
    set result [judge scale {{1.0 1 0.0 1} {1.0 1 0.0 1} {1.0 1 0.8 1}}]
    near [dict get $result kick_mv] 0.8 1e-6
} 1

# unequal kicks, worst first and worst last
test decisions-5 {worst kick found in either order} {
    set first [judge first {{1.0 1 1.2 1} {1.0 1 0.1 1} {1.0 1 -0.3 1} {1.0 1 0.0 1} {1.0 1 0.05 1}}]
    set last [judge last {{1.0 1 0.05 1} {1.0 1 0.0 1} {1.0 1 0.1 1} {1.0 1 -0.3 1} {1.0 1 -1.3 1}}]
    list [near [dict get $first kick_mv] 1.15 1e-6] [near [dict get $first kick_time] 63e-9 1e-12] \
         [near [dict get $last kick_mv] 1.3 1e-6] [near [dict get $last kick_time] 563e-9 1e-12]
} {1 1 1 1}

test decisions-residues {every residue in time order, in volts} {
    set result [judge residues {{1.0 1 0.5 1} {-1.0 0 0.5 1} {2.0 1 5.0 0} {-3.0 0 2.0 1}}]
    lmap residue [dict get $result residues] {format %.4f [expr {$residue * 1e3}]}
} {1.0000 -1.0000 -3.0000}

test decisions-6 {median of an even count} {
    list [decisions::median {4 1 3 2}] [decisions::median {5 -1 2}]
} {2.5 2}

test decisions-7 {a large residue is left out of the kick} {
    set result [judge large {{1.0 1 0.2 1} {10.0 1 9.0 1} {-2.0 0 0.2 1}}]
    list [dict get $result kick_count] [near [dict get $result kick_mv] 0.0 1e-6]
} {2 1}

test decisions-8 {an edge with comp_en low is no evaluation} {
    set result [judge disabled {{1.0 1 0.0 1} {-1.0 1 5.0 0} {1.0 1 0.0 1}}]
    list [dict get $result evaluations] [dict get $result wrong_decisions] [dict get $result kick_mv]
} {2 0 0.0}

test decisions-9 {evaluations split by frame} {
    set evaluations {{1.0 1 0.0 1} {1.0 1 0.0 1} {1.0 1 0.0 1} {1.0 1 0.0 1}}
    set result [judge frames $evaluations 2 {{0.0 250e-9} {250e-9 500e-9}}]
    dict get $result per_frame
} {2 2}

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

test decisions-bad-1 {a missing table fails} -body {
    decisions::read_table [file join $scratch none.txt]
} -returnCodes error -match glob -result {*cannot read*}

test decisions-bad-2 {a line with a value missing fails} -body {
    decisions::read_table [file join $cases decisions_short.txt]
} -returnCodes error -match glob -result {*13 fields, not 14*}

test decisions-bad-3 {a value that is not a number fails} -body {
    decisions::read_table [file join $cases decisions_garbled.txt]
} -returnCodes error -match glob -result {*not all numbers*}

test decisions-bad-4 {time running backwards fails} -body {
    decisions::read_table [file join $cases decisions_backwards.txt]
} -returnCodes error -match glob -result {*backwards*}

test decisions-bad-5 {a frame short of evaluations fails} -body {
    judge short {{1.0 1 0.0 1} {1.0 1 0.0 1} {1.0 1 0.0 0}} 3
} -returnCodes error -match glob -result {*holds 2 evaluations, not 3*}

test decisions-bad-6 {no residue small enough for the kick fails} -body {
    judge nosmall {{10.0 1 0.0 1} {-12.0 0 0.0 1}}
} -returnCodes error -match glob -result {*kick is not measured*}

test decisions-bad-7 {integrating nodes that never reach the level fail} -body {
    set path [synthesize [file join $scratch flat.txt] {{1.0 1 0.0 1}} 1.8 1]
    decisions::judge [decisions::read_table $path] {{0.0 125e-9}} 1.8 1
} -returnCodes error -match glob -result {*never reach*}

test decisions-bad-8 {a table with no clock edge fails} -body {
    set path [file join $scratch still.txt]
    set file [open $path w]
    puts $file [join [lrepeat 7 "0 0.6"] " "]
    puts $file [join [lrepeat 7 "1e-9 0.6"] " "]
    close $file
    decisions::judge [decisions::read_table $path] {{0.0 1e-9}} 1.8 1
} -returnCodes error -match glob -result {*no edges*}

file delete -force $scratch
cleanupTests
