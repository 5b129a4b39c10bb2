# ============================================================================
# logic.test  known-answer tests of the logic bench's log reading
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root meas logic.tcl]

proc slurp {name} {
    set file [open [file join $::cases $name]]
    set text [read $file]
    close $file
    return $text
}

# A case log with one line replaced, or removed when the new line is empty
proc edited {name old new} {
    set lines {}
    set found 0
    foreach line [split [slurp $name] \n] {
        if {[string match $old $line]} {
            set found 1
            if {$new ne ""} {
                lappend lines $new
            }
        } else {
            lappend lines $line
        }
    }
    if {!$found} {
        error "edited: no line '$old' in $name"
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Model bench
# ----------------------------------------------------------------------------

test bench-counts {six checks of which two failed} -body {
    set result [logic::bench [slurp logic_bench.log]]
    list [dict get $result checks] [dict get $result failures] [llength [dict get $result failed]]
} -result {6 2 2}

test bench-failed-lines {the failed lines are returned in order} -body {
    set failed [dict get [logic::bench [slurp logic_bench.log]] failed]
    list [lrange [lindex $failed 0] 0 3] [lrange [lindex $failed 1] 0 4]
} -result {{FAIL nominal: trial 2} {FAIL reset in conversion: outputs}}

test bench-clean {no FAIL line and a zero count give zero} -body {
    set text [edited logic_bench.log "FAIL  nominal: trial 2*" \
                  "pass  nominal: trial 2                             search 1 code 32"]
    set text [string map {"FAIL  reset" "pass  reset" "bench_failures = 2" "bench_failures = 0"} $text]
    dict get [logic::bench $text] failures
} -result 0

test bench-fewer-failures {a count below the FAIL lines fails} -body {
    logic::bench [edited logic_bench.log "bench_failures = 2" "bench_failures = 1"]
} -returnCodes error -match glob -result {*counts 1 failures but prints 2*}

test bench-more-failures {a count above the FAIL lines fails} -body {
    logic::bench [edited logic_bench.log "bench_failures = 2" "bench_failures = 3"]
} -returnCodes error -match glob -result {*counts 3 failures but prints 2*}

test bench-checks {a check total unlike the check lines fails} -body {
    logic::bench [edited logic_bench.log "bench_checks = 6" "bench_checks = 7"]
} -returnCodes error -match glob -result {*counts 7 checks but prints 6*}

test bench-missing {no bench_failures line fails} -body {
    logic::bench [edited logic_bench.log "bench_failures = 2" ""]
} -returnCodes error -match glob -result {*no bench_failures line*}

test bench-missing-checks {no bench_checks line fails} -body {
    logic::bench [edited logic_bench.log "bench_checks = 6" ""]
} -returnCodes error -match glob -result {*no bench_checks line*}

test bench-garbled {a count that is not a number fails} -body {
    logic::bench [edited logic_bench.log "bench_failures = 2" "bench_failures = two"]
} -returnCodes error -match glob -result {*garbled line 'bench_failures = two'*}

test bench-negative {a negative count fails} -body {
    logic::bench [edited logic_bench.log "bench_failures = 2" "bench_failures = -2"]
} -returnCodes error -match glob -result {*garbled*}

test bench-twice {a count printed twice fails} -body {
    logic::bench "[slurp logic_bench.log]\nbench_failures = 2"
} -returnCodes error -match glob -result {*printed twice*}

test bench-garbled-check {a check line out of its form fails} -body {
    logic::bench [edited logic_bench.log "FAIL  nominal: trial 2*" "FAIL nominal: trial 2"]
} -returnCodes error -match glob -result {*garbled check line*}

test bench-late-check {a check line after the counts fails} -body {
    logic::bench "[slurp logic_bench.log]\nFAIL  watchdog  bench did not finish"
} -returnCodes error -match glob -result {*after the counts*}

test bench-no-checks {counts without check lines fail} -body {
    logic::bench "bench_checks = 0\nbench_failures = 0"
} -returnCodes error -match glob -result {*no check lines*}

test bench-empty {an empty log fails} -body {
    logic::bench ""
} -returnCodes error -match glob -result {*no bench_checks line*}

# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

test reset-clean {a clean reset gives zero} -body {
    set result [logic::reset [slurp logic_reset_clean.log]]
    list [dict get $result reset_unknowns] [dict get $result power_on_unknowns] \
        [dict get $result reset_points] [dict get $result shown]
} -result {0 86 1208 0}

test reset-unknowns {two listed points of 2 and 3 bits give 5} -body {
    set result [logic::reset [slurp logic_reset.log]]
    list [dict get $result reset_unknowns] [dict get $result shown]
} -result {5 2}

test reset-fewer {a total below the listed bits fails} -body {
    logic::reset [edited logic_reset.log "reset_unknowns = 5" "reset_unknowns = 4"]
} -returnCodes error -match glob -result {*counts 4 unknown bits but lists 5*}

test reset-more {a total above the listed bits fails while under 20 points are listed} -body {
    logic::reset [edited logic_reset.log "reset_unknowns = 5" "reset_unknowns = 6"]
} -returnCodes error -match glob -result {*counts 6 unknown bits but lists 5*}

test reset-listed-clean {a listed point under a zero total fails} -body {
    logic::reset "[lindex [split [slurp logic_reset.log] \n] 0]\n[slurp logic_reset_clean.log]"
} -returnCodes error -match glob -result {*counts 0 unknown bits but lists 2*}

test reset-full-list {twenty listed points may stand for more bits} -body {
    set line "unknown  rising edge 9            1 bits, calibrating x, skipping x"
    set text "[string repeat "$line\n" 20][edited logic_reset_clean.log "reset_unknowns = 0" "reset_unknowns = 40"]"
    dict get [logic::reset $text] reset_unknowns
} -result 40

test reset-long-list {more than twenty listed points fail} -body {
    set line "unknown  rising edge 9            1 bits, calibrating x, skipping x"
    set text "[string repeat "$line\n" 21][edited logic_reset_clean.log "reset_unknowns = 0" "reset_unknowns = 40"]"
    logic::reset $text
} -returnCodes error -match glob -result {*more than 20*}

test reset-known-start {a test that starts from known outputs fails} -body {
    logic::reset [edited logic_reset_clean.log "power_on_unknowns = 86" "power_on_unknowns = 0"]
} -returnCodes error -match glob -result {*did not start from unknown outputs*}

test reset-no-points {a test that looked at no point fails} -body {
    logic::reset [edited logic_reset_clean.log "reset_points = 1208" "reset_points = 0"]
} -returnCodes error -match glob -result {*looked at no point*}

test reset-missing {no reset_unknowns line fails} -body {
    logic::reset [edited logic_reset_clean.log "reset_unknowns = 0" ""]
} -returnCodes error -match glob -result {*no reset_unknowns line*}

test reset-garbled {a total that is not a number fails} -body {
    logic::reset [edited logic_reset_clean.log "reset_unknowns = 0" "reset_unknowns = x"]
} -returnCodes error -match glob -result {*garbled line 'reset_unknowns = x'*}

test reset-garbled-point {a listed point out of its form fails} -body {
    logic::reset [edited logic_reset.log "unknown  at reset*" "unknown at reset: some bits"]
} -returnCodes error -match glob -result {*garbled line 'unknown at reset*}

# ----------------------------------------------------------------------------
# CPU time
# ----------------------------------------------------------------------------

test cpu-children {the children's user and system time are summed} -body {
    logic::cpu_seconds "0m0.010s 0m0.020s\n1m2.500s 0m0.750s\n"
} -result 63.25

test cpu-own {the shell's own time is left out} -body {
    logic::cpu_seconds "5m0.000s 0m0.000s\n0m1.000s 0m2.000s"
} -result 3.0

test cpu-garbled {a time out of its form fails} -body {
    logic::cpu_seconds "0m0.010s 0m0.020s\n1.5 0m0.750s"
} -returnCodes error -match glob -result {*cannot read the CPU time '1.5'*}

test cpu-missing {a single line fails} -body {
    logic::cpu_seconds "0m0.010s 0m0.020s"
} -returnCodes error -match glob -result {*no CPU times*}

cleanupTests
