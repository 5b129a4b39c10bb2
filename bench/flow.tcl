# ============================================================================
# flow.tcl  stock flow of the controller, then slack at slow and fast
# ============================================================================
# Under sign-off the run folder is SIGNOFF_DIR. Run by hand (make flow) it
# works in build/flow, or in the folder given by -work DIR.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas flow.tcl]

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

set work [file join $root build flow]
foreach {option value} $argv {
    switch -- $option {
        -work   {set work [file normalize $value]}
        default {error "flow: unknown option $option"}
    }
}
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)]
}

foreach name {PDK_ROOT FLOW_HOME} {
    if {![info exists env($name)]} {
        error "flow: $name is not set"
    }
}
foreach tool {make openroad sta yosys} {
    if {[auto_execok $tool] eq ""} {
        error "flow: $tool is not on PATH"
    }
}

set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set rules   [file join $env(PDK_ROOT) sky130A libs.tech openlane]
set sdc     [file join $root flow sar_ctrl.sdc]

# Each corner is timed at both ends of the temperature range that the kit
# has views for, slow with maximum RC and fast with minimum RC.
set corners {
    slow ss_100C_1v60 max
    slow ss_n40C_1v60 max
    fast ff_n40C_1v95 min
    fast ff_100C_1v95 min
}

set timing [file join $work timing]
file mkdir $work
file delete -force $timing
file mkdir $timing

# Runs a command under bash, its output to a log, and returns its CPU time
proc run {command log} {
    set script "[join $command] > $log 2>&1; status=\$?; times; exit \$status"
    if {[catch {exec bash -c $script} output options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
            error "flow: [lindex $command 0] failed, see $log"
        }
        error "flow: $output"
    }
    return [flow::cpu_seconds $output]
}

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

set orfs [file join $work orfs]
set flow [flow::values [exec tclsh [file join $root flow flow.tcl] $orfs]]
set cpu  [flow::value $flow flow_cpu_s]

set results [file join $orfs results sky130hd sar_ctrl base]
set reports [file join $orfs reports sky130hd sar_ctrl base]
set logs    [file join $orfs logs sky130hd sar_ctrl base]

set violations [flow::route_violations [flow::slurp [file join $logs 5_2_route.log]]]
set listed [flow::report_violations [flow::slurp [file join $reports 5_route_drc.rpt]]]
if {$listed != $violations} {
    error "flow: the router counts $violations violations but its report lists $listed"
}

# ----------------------------------------------------------------------------
# Parasitics
# ----------------------------------------------------------------------------

foreach rc {max min} {
    set script [file join $timing extract_$rc.tcl]
    set file [open $script w]
    puts $file "read_db [file join $results 6_final.odb]"
    puts $file "define_process_corner -ext_model_index 0 X"
    puts $file "extract_parasitics -ext_model_file [file join $rules rules.openrcx.sky130A.$rc.calibre]"
    puts $file "write_spef [file join $timing $rc.spef]"
    puts $file "report_design_area"
    close $file
    set log [file join $timing extract_$rc.log]
    set cpu [expr {$cpu + [run [list openroad -no_init -no_splash -threads 1 -exit $script] $log]}]
}
lassign [flow::design_area [flow::slurp [file join $timing extract_max.log]]] area utilisation

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

# Drivers left without parasitics, each with the pins and ports of its net
set annotation {
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set text [sta::redirect_string_end]
set file [open @PATH@ w]
puts -nonewline $file $text
foreach line [split $text \n] {
    if {[regexp {^\s+(\S+)$} $line -> pin]} {
        set net [get_nets -quiet -of_objects [get_pins $pin]]
        set pins [llength [get_pins -quiet -of_objects $net]]
        set ports [llength [get_ports -quiet -of_objects $net]]
        puts $file "unannotated $pin $pins $ports"
    }
}
close $file
}

# One library a session, so that no corner's clock latency mixes with another
set slacks [dict create]
foreach {corner view rc} $corners {
    set prefix [file join $timing $view]
    set script $prefix.tcl
    set file [open $script w]
    puts $file "read_liberty [file join $library sky130_fd_sc_hd__$view.lib]"
    puts $file "read_verilog [file join $results 6_final.v]"
    puts $file "link_design sar_ctrl"
    puts $file "read_spef [file join $timing $rc.spef]"
    puts $file "read_sdc $sdc"
    puts $file "set_propagated_clock \[all_clocks\]"
    puts $file "set_timing_derate -early 0.95"
    puts $file "set_timing_derate -late  1.05"
    puts $file "check_setup -verbose > $prefix.check"
    puts $file [string map [list @PATH@ $prefix.annotation] $annotation]
    puts $file "report_checks -path_delay max -group_path_count 5 -digits 4 > $prefix.setup"
    puts $file "report_checks -path_delay min -group_path_count 5 -digits 4 > $prefix.hold"
    puts $file "report_check_types -max_slew -max_capacitance -max_fanout -violators > $prefix.limits"
    puts $file "puts \"cells = \[llength \[get_cells *\]\]\""
    close $file
    set log $prefix.log
    set cpu [expr {$cpu + [run [list sta -no_init -no_splash -exit $script] $log]}]

    flow::empty_report [flow::slurp $prefix.check] check_setup
    flow::empty_report [flow::slurp $prefix.limits] "slew, capacitance and fanout"
    flow::check_annotation [flow::slurp $prefix.annotation]
    dict lappend slacks setup_$corner [flow::worst_slack [flow::slurp $prefix.setup]]
    dict lappend slacks hold_$corner [flow::worst_slack [flow::slurp $prefix.hold]]
    set cells [flow::value [flow::values [flow::slurp $log]] cells]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

puts "route_violations = $violations"
foreach corner {slow fast} {
    foreach check {setup hold} {
        puts [format "%s_slack_%s_ns = %.4f" $check $corner [flow::worst [dict get $slacks ${check}_$corner]]]
    }
}
puts [format "cells = %.0f" $cells]
puts [format "area_um2 = %.1f" $area]
puts [format "utilisation_pct = %.1f" $utilisation]
puts [format "flow_wall_s = %.1f" [flow::value $flow flow_wall_s]]
puts [format "cpu_s = %.1f" $cpu]
