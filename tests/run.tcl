# ============================================================================
# run.tcl  runs tcltest files and fails on any failed case
# ============================================================================

package require tcltest

set failed 0
set total 0
foreach path $argv {
    if {![file readable $path]} {
        puts "run.tcl: cannot read $path"
        exit 1
    }
    set output [exec -ignorestderr [info nameofexecutable] $path 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> count passed skipped failures]} {
        puts "run.tcl: $path printed no totals"
        exit 1
    }
    if {$skipped > 0} {
        puts "run.tcl: $path skipped $skipped cases"
        exit 1
    }
    incr failed $failures
    incr total $count
}
puts "[expr {$total - $failed}] passed, $failed failed"
exit [expr {$failed > 0}]
