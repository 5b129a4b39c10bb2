#!/usr/bin/env tclsh
# ============================================================================
# flow.tcl  runs the stock OpenROAD flow on the controller
# ============================================================================
# The routed design is left in the folder WORK. NUM_CORES defaults to 2.

set source [file dirname [file normalize [info script]]]
source [file join [file dirname $source] meas flow.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh flow/flow.tcl WORK"
    exit 2
}
set work [file normalize [lindex $argv 0]]

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        puts stderr "flow: $name does not name a folder"
        exit 1
    }
}
set cores [expr {[info exists env(NUM_CORES)] ? $env(NUM_CORES) : 2}]

# Yosys's abc can hang under a long TMPDIR
set env(TMPDIR) /tmp

file delete -force $work
file mkdir $work

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

# bash reports the CPU time of make and every tool below it
set make [list make -C $work -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $source config.mk] WORK_HOME=$work \
    NUM_CORES=$cores finish]
set script "[join $make] > [file join $work flow.log] 2>&1; status=\$?; times; exit \$status"

set start [clock milliseconds]
set failed [catch {exec bash -c $script} output options]
set wall [expr {([clock milliseconds] - $start) / 1000.0}]

if {$failed} {
    set code [lindex [dict get $options -errorcode] 0]
    if {$code eq "CHILDSTATUS"} {
        puts stderr "flow: make failed, see [file join $work flow.log]"
    } else {
        puts stderr "flow: $output"
    }
    exit 1
}

# ----------------------------------------------------------------------------
# Times
# ----------------------------------------------------------------------------

if {[catch {flow::cpu_seconds $output} cpu]} {
    puts stderr $cpu
    exit 1
}

puts [format "flow_wall_s = %.1f" $wall]
puts [format "flow_cpu_s = %.1f" $cpu]
