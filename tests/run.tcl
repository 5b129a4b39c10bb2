# ============================================================================
# run.tcl  runs tcltest files and fails on any unlisted failure
# ============================================================================
# A case that fails and is named in tests/misses is printed as a listed miss
# and does not fail the run. A listed case that passes fails the run, so the
# list stays true.

package require tcltest

set root [file dirname [file dirname [file normalize [info script]]]]
set listed [dict create]
set path [file join $root tests misses]
if {[file readable $path]} {
    set file [open $path]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^\s*([\w.-]+)\s+(.+)$} $line -> name reason] && ![string match "#*" $name]} {
            dict set listed $name $reason
        }
    }
    close $file
}

set passed_total 0
set failed_total 0
set misses {}
foreach path $argv {
    if {![file readable $path]} {
        puts "run.tcl: cannot read $path"
        exit 1
    }
    set output [exec -ignorestderr [info nameofexecutable] $path -verbose pe 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> count passed skipped failures]} {
        puts "run.tcl: $path printed no totals"
        exit 1
    }
    if {$skipped > 0} {
        puts "run.tcl: $path skipped $skipped cases"
        exit 1
    }
    set names {}
    foreach {- name} [regexp -all -inline -line {^==== (\S+) .*FAILED$} $output] {
        lappend names $name
    }
    set names [lsort -unique $names]
    set passing {}
    foreach {- name} [regexp -all -inline -line {^\+\+\+\+ (\S+) PASSED$} $output] {
        lappend passing $name
    }
    if {[llength $names] != $failures || [llength $passing] != $passed} {
        puts "run.tcl: $path reports $passed passed and $failures failed but names [llength $passing] and [llength $names]"
        exit 1
    }
    foreach name $names {
        if {[dict exists $listed $name]} {
            lappend misses "$name: [dict get $listed $name]"
        } else {
            incr failed_total
        }
    }
    foreach name $passing {
        if {[dict exists $listed $name]} {
            puts "run.tcl: listed miss $name passes now; take it off tests/misses"
            incr failed_total
        }
    }
    incr passed_total $passed
}
foreach miss $misses {
    puts "listed miss $miss"
}
puts "$passed_total passed, $failed_total failed"
exit [expr {$failed_total > 0}]
