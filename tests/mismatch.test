# ============================================================================
# mismatch.test  known-answer tests of the offset spread over many seeds
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] odisar-mismatch-[pid]]
file mkdir $scratch
source [file join $root meas offset.tcl]
source [file join $root model params.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc case {name} {
    global cases
    file join $cases $name
}

# Printed "name = value" lines of the summary command, or its error
proc summary {first last args} {
    global root
    set command [list [info nameofexecutable] [file join $root bench mismatch.tcl] summary \
        -first $first -last $last]
    foreach name $args {
        lappend command [expr {[file pathtype $name] eq "absolute" ? $name : [case $name]}]
    }
    if {[catch {exec {*}$command 2>@1} output]} {
        return [list failed $output]
    }
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (.+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# ----------------------------------------------------------------------------
# Known spread
# ----------------------------------------------------------------------------

# Seeds 1 to 5 hold 1, -2, 3, -4 and 6.5 mV: mean 0.9 mV, sample sigma
# sqrt(68.2 / 4) = 4.12916 mV (the population sigma would be 3.69324)
test spread-known {mean, sigma and worst of five samples in two records} -body {
    lassign [offset::merge [list [case offset_seeds_1_3.rec] [case offset_seeds_4_5.rec]] 1 5] values cpu
    set result [offset::summary $values]
    list [dict get $result count] [near [dict get $result mean] 0.9 1e-9] \
        [near [dict get $result sigma] 4.129164 1e-5] [near [dict get $result worst] 6.5 1e-9] \
        [dict get $result worst_seed] [near $cpu 19.75 1e-9]
} -result {5 1 1 1 5 1}

# Seeds 1 to 200 alternate +4 and -4 mV, except seed 137 at -9 mV: mean
# -0.065 mV, sigma sqrt(3264.155 / 199) = 4.05004 mV, reach term 4.45504 mV
test spread-printed {the summary command prints 200 samples in mV} -body {
    set lines {}
    for {set seed 1} {$seed <= 200} {incr seed} {
        set value [expr {$seed == 137 ? -9.0 : ($seed % 2 ? 4.0 : -4.0)}]
        lappend lines "offset $seed $value"
    }
    set path [file join $scratch seeds_1_200.rec]
    set file [open $path w]
    puts $file [join [concat $lines {{cpu_s 900.0}}] \n]
    close $file
    set values [summary 1 200 $path]
    list [dict get $values samples] [dict get $values offset_sigma_mv] [dict get $values offset_mean_mv] \
        [dict get $values offset_worst_mv] [dict get $values offset_worst_signed_mv] \
        [dict get $values offset_worst_seed] [dict get $values reach_sigma_mv] [dict get $values cpu_s]
} -result {200 4.0500 -0.0650 9.0000 -9.0000 137 4.4550 900.0}

test spread-printed-count {the summary command fails on a count with no bound of sigma} -body {
    lindex [summary 1 5 offset_seeds_1_3.rec offset_seeds_4_5.rec] 0
} -result failed

# -7.25, 2 and 5 mV: mean -0.08333 mV, sigma sqrt(81.5417 / 2) = 6.38520 mV
test spread-negative-mean {a negative mean keeps its sign} -body {
    lassign [offset::read [case offset_worst_first.rec]] values
    set result [offset::summary $values]
    list [near [dict get $result mean] -0.083333 1e-5] [near [dict get $result sigma] 6.385197 1e-5]
} -result {1 1}

# ----------------------------------------------------------------------------
# Worst sample in both orders
# ----------------------------------------------------------------------------

test worst-negative-first {a larger negative sample first} -body {
    lassign [offset::read [case offset_worst_first.rec]] values
    set result [offset::summary $values]
    list [dict get $result worst] [dict get $result worst_signed] [dict get $result worst_seed]
} -result {7.25 -7.25 1}

test worst-negative-last {a larger negative sample last} -body {
    lassign [offset::read [case offset_worst_last.rec]] values
    set result [offset::summary $values]
    list [dict get $result worst] [dict get $result worst_signed] [dict get $result worst_seed]
} -result {7.25 -7.25 3}

test worst-positive-last {a larger positive sample last} -body {
    lassign [offset::read [case offset_positive_last.rec]] values
    set result [offset::summary $values]
    list [dict get $result worst] [dict get $result worst_signed] [dict get $result worst_seed]
} -result {6.0 6.0 2}

test worst-positive-first {a larger positive sample first} -body {
    lassign [offset::read [case offset_positive_first.rec]] values
    set result [offset::summary $values]
    list [dict get $result worst] [dict get $result worst_signed] [dict get $result worst_seed]
} -result {6.0 6.0 1}

# ----------------------------------------------------------------------------
# Records in volts out, mV back
# ----------------------------------------------------------------------------

test record-round-trip {offsets in volts are recorded in mV with their seeds} -body {
    set path [file join $scratch round.rec]
    offset::write $path {7 9} {0.00125 -0.0025} 3.5
    lassign [offset::read $path] values cpu
    list [dict get $values 7] [dict get $values 9] $cpu
} -result {1.25 -2.5 3.5}

test record-unequal {seeds and offsets of unequal length fail} -body {
    offset::write [file join $scratch unequal.rec] {1 2} {0.001} 1.0
} -returnCodes error -match glob -result {*2 seeds against 1 offsets*}

# ----------------------------------------------------------------------------
# Reach term
# ----------------------------------------------------------------------------

test reach-budget {a 200-sample sigma of 2.5 mV leaves the 3.5 mV budget} -body {
    offset::reach_sigma 2.5 200 3.5
} -result 3.5

test reach-bound-200 {a 200-sample sigma of 3.5 mV gives 3.85 mV} -body {
    near [offset::reach_sigma 3.5 200 3.5] 3.85 1e-9
} -result 1

test reach-bound-20 {a 20-sample sigma of 3.03 mV gives 4.151 mV} -body {
    near [offset::reach_sigma 3.03 20 3.5] 4.1511 1e-9
} -result 1

test reach-count {a count with no bound fails} -body {
    offset::reach_sigma 2.5 50 3.5
} -returnCodes error -match glob -result {*no upper bound of sigma for 50 samples*}

# ----------------------------------------------------------------------------
# Missing and garbled records
# ----------------------------------------------------------------------------

test missing-record {a record that is not there fails} -body {
    offset::read [file join $scratch absent.rec]
} -returnCodes error -match glob -result {*cannot read*}

test garbled-value {an offset that is not a number fails} -body {
    offset::read [case offset_garbled_value.rec]
} -returnCodes error -match glob -result {*cannot read line 2*}

test short-line {an offset line without its value fails} -body {
    offset::read [case offset_short_line.rec]
} -returnCodes error -match glob -result {*cannot read line 2*}

test unknown-line {a line of another form fails} -body {
    offset::read [case offset_unknown_line.rec]
} -returnCodes error -match glob -result {*cannot read line 2*}

test no-cpu {a record without its CPU time fails} -body {
    offset::read [case offset_no_cpu.rec]
} -returnCodes error -match glob -result {*no CPU time*}

test repeated-seed {a seed twice in one record fails} -body {
    offset::read [case offset_repeated.rec]
} -returnCodes error -match glob -result {*seed 2 twice*}

test empty-record {a record without samples fails} -body {
    offset::read [case offset_empty.rec]
} -returnCodes error -match glob -result {*no samples*}

test missing-seed {records short of a seed fail} -body {
    offset::merge [list [case offset_seeds_1_3.rec]] 1 5
} -returnCodes error -match glob -result {*no sample of seeds 4, 5*}

test seed-twice {a seed in two records fails} -body {
    offset::merge [list [case offset_seeds_1_3.rec] [case offset_seeds_3_4.rec]] 1 4
} -returnCodes error -match glob -result {*seed 3 in more than one record*}

test seed-outside {a seed outside the range fails} -body {
    offset::merge [list [case offset_seeds_1_3.rec] [case offset_seeds_4_5.rec]] 1 4
} -returnCodes error -match glob -result {*seed 5 lies outside 1 to 4*}

test printed-missing {the summary command fails on a missing seed} -body {
    lindex [summary 1 5 offset_seeds_1_3.rec] 0
} -result failed

test printed-garbled {the summary command fails on a garbled record} -body {
    lindex [summary 1 3 offset_garbled_value.rec] 0
} -result failed

# ----------------------------------------------------------------------------
# Seeds of the model's offset deck
# ----------------------------------------------------------------------------

test seeds-none {no seeds fail before any run} -body {
    params::offset $scratch [file join $scratch absent.spice] absent.spice 1.8 {}
} -returnCodes error -match glob -result {*no mismatch seeds*}

test seeds-twice {a repeated seed fails before any run} -body {
    params::offset $scratch [file join $scratch absent.spice] absent.spice 1.8 {1 2 2}
} -returnCodes error -match glob -result {*given twice*}

test seeds-zero {seed 0, which leaves mismatch off, fails} -body {
    params::offset $scratch [file join $scratch absent.spice] absent.spice 1.8 {0 1}
} -returnCodes error -match glob -result {*positive integer*}

file delete -force $scratch
cleanupTests
