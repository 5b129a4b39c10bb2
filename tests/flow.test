# ============================================================================
# flow.test  known-answer tests of the flow's report reading
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root meas flow.tcl]

proc case {name} {
    flow::slurp [file join $::cases flow_$name]
}

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

test flow-slack-worst-last {the worse of two setup paths, listed second} -body {
    flow::worst_slack [case setup_worst_last.rpt]
} -result 4.7325

test flow-slack-worst-first {the worse of two setup paths, listed first} -body {
    flow::worst_slack [case setup_worst_first.rpt]
} -result 4.7325

test flow-slack-single {a single removal path} -body {
    flow::worst_slack [case hold_removal.rpt]
} -result 0.1063

test flow-slack-negative {a violated hold path is read with its sign} -body {
    flow::worst_slack [case hold_violated.rpt]
} -result -0.0239

test flow-slack-garbled {a slack that is not a number fails} -body {
    flow::worst_slack [case slack_garbled.rpt]
} -returnCodes error -match glob -result {*not a number*}

test flow-slack-mistagged {a negative slack tagged MET fails} -body {
    flow::worst_slack [case slack_mistagged.rpt]
} -returnCodes error -match glob -result {*tagged MET*}

test flow-slack-cut {a report cut off inside a path fails} -body {
    flow::worst_slack [case slack_cut.rpt]
} -returnCodes error -match glob -result {*2 paths but 1 slack lines*}

test flow-slack-none {a report with no path fails} -body {
    flow::worst_slack [case no_paths.rpt]
} -returnCodes error -match glob -result {*no path*}

test flow-slack-empty {an empty report fails} -body {
    flow::worst_slack ""
} -returnCodes error -match glob -result {*no path*}

test flow-slack-missing {a missing report fails} -body {
    case setup_absent.rpt
} -returnCodes error -match glob -result {*cannot read*}

test flow-worst-low-first {the lower of two libraries' slacks, given first} -body {
    flow::worst {-0.0239 0.1063}
} -result -0.0239

test flow-worst-low-last {the lower of two libraries' slacks, given last} -body {
    flow::worst {0.1063 -0.0239}
} -result -0.0239

test flow-worst-none {no slack to compare fails} -body {
    flow::worst {}
} -returnCodes error -match glob -result {*no slack*}

test flow-worst-garbled {a slack that is not a number fails} -body {
    flow::worst {0.1063 INF}
} -returnCodes error -match glob -result {*not a number*}

# ----------------------------------------------------------------------------
# Constraints and parasitics
# ----------------------------------------------------------------------------

test flow-check-clean {check_setup with nothing to report passes} -body {
    flow::empty_report "\n" check_setup
} -result {}

test flow-check-warning {a port without input delay fails} -body {
    flow::empty_report [case check_input_delay.txt] check_setup
} -returnCodes error -match glob -result {*check_setup reports*missing set_input_delay*rst_n*}

test flow-check-limits {a broken slew limit fails} -body {
    flow::empty_report [case limits_slew.txt] limits
} -returnCodes error -match glob -result {*limits reports*VIOLATED*}

test flow-annotation-dangling {drivers of nets with no load may lack parasitics} -body {
    flow::check_annotation [case annotation_dangling.txt]
} -result {}

test flow-annotation-loaded {a driver with a load and no parasitics fails} -body {
    flow::check_annotation [case annotation_loaded.txt]
} -returnCodes error -match glob -result {*_1724_/COUT drives a load*}

test flow-annotation-port {a driver of an output port with no parasitics fails} -body {
    flow::check_annotation [string map {"clkload9/Y 0 0" "clkload9/Y 1 1"} [case annotation_dangling.txt]]
} -returnCodes error -match glob -result {*clkload9/Y drives a load*}

test flow-annotation-short {a list shorter than its count fails} -body {
    flow::check_annotation [case annotation_short.txt]
} -returnCodes error -match glob -result {*3 unannotated drivers but 2 listed*}

test flow-annotation-partial {partly annotated drivers fail} -body {
    flow::check_annotation [string map {"Found 0 partially" "Found 2 partially"} [case annotation_dangling.txt]]
} -returnCodes error -match glob -result {*2 drivers are partly*}

test flow-annotation-uncounted {a report without its count fails} -body {
    flow::check_annotation [string map {"Found 3 unannotated" "Found some unannotated"} [case annotation_dangling.txt]]
} -returnCodes error -match glob -result {*no count of unannotated*}

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

test flow-route-clean {the last iteration of a clean route} -body {
    flow::route_violations [case route_clean.log]
} -result 0

test flow-route-left {the last iteration counts, not the least or the first} -body {
    flow::route_violations [case route_left.log]
} -result 7

test flow-route-unfinished {a log that stops before the end of routing fails} -body {
    flow::route_violations [case route_unfinished.log]
} -returnCodes error -match glob -result {*does not reach the end*}

test flow-route-garbled {a count that is not a number fails} -body {
    flow::route_violations [case route_garbled.log]
} -returnCodes error -match glob -result {*cannot read the violation line*}

test flow-route-empty {a log with no count fails} -body {
    flow::route_violations "\[INFO DRT-0198\] Complete detail routing.\n"
} -returnCodes error -match glob -result {*no violation count*}

test flow-route-report {two violations listed in the router's report} -body {
    flow::report_violations [case route_drc.rpt]
} -result 2

test flow-route-report-empty {an empty report lists none} -body {
    flow::report_violations ""
} -result 0

# ----------------------------------------------------------------------------
# Size, time and values
# ----------------------------------------------------------------------------

test flow-area {area and utilisation from report_design_area} -body {
    flow::design_area [case area.log]
} -result {11123.0 47.0}

test flow-area-missing {a log without the area line fails} -body {
    flow::design_area [case route_clean.log]
} -returnCodes error -match glob -result {*no design area*}

test flow-cpu {user and system time of the children, minutes counted} -body {
    flow::cpu_seconds "0m0.010s 0m0.002s\n2m3.500s 0m1.250s\n"
} -result 124.75

test flow-cpu-garbled {a times output of one line fails} -body {
    flow::cpu_seconds "2m3.500s 0m1.250s\n"
} -returnCodes error -match glob -result {*cannot read CPU time*}

test flow-values {name = value lines, other lines skipped} -body {
    flow::values "make: leaving\nflow_wall_s = 209.2\nflow_cpu_s = 315.9\n"
} -result {flow_wall_s 209.2 flow_cpu_s 315.9}

test flow-values-twice {a name printed twice fails} -body {
    flow::values "flow_cpu_s = 1.0\nflow_cpu_s = 2.0\n"
} -returnCodes error -match glob -result {*printed twice*}

test flow-values-garbled {a value that is not a number fails} -body {
    flow::values "flow_cpu_s = nan\n"
} -returnCodes error -match glob -result {*not a number*}

test flow-value-missing {a name that was not printed fails} -body {
    flow::value [flow::values "flow_wall_s = 1.0\n"] flow_cpu_s
} -returnCodes error -match glob -result {*no value for flow_cpu_s*}

cleanupTests
