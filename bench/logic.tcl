# ============================================================================
# logic.tcl  controller bench around the model, and its reset test
# ============================================================================
# Under sign-off the run folder is SIGNOFF_DIR. Run by hand (make logic) it
# works in build/logic, or in the folder given by -work DIR. Both benches
# are compiled afresh from the tree that holds this script.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas logic.tcl]

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

set work [file join $root build logic]
foreach {option value} $argv {
    switch -- $option {
        -work   {set work [file normalize $value]}
        default {error "logic: unknown option $option"}
    }
}
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)]
}

set controller [file join $root rtl sar_ctrl.sv]
set model      [file join $root model sar_analog.sv]
set bench      [file join $root bench tb_logic.sv]
set reset      [file join $root bench reset_sar_ctrl.sv]
set parameters [file join $root tests cases logic_nominal.params]

set objects [file join $work tb_logic]
file mkdir $work
file delete -force $objects [file join $work reset_sar_ctrl.vvp]
foreach name {build_tb_logic tb_logic build_reset reset_sar_ctrl} {
    file delete [file join $work $name.log]
}

# Runs a command under bash, its output to a log, and returns its CPU time
proc run {command log} {
    set script "[join $command] > $log 2>&1; status=\$?; times; exit \$status"
    if {[catch {exec bash -c $script} output options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
            error "logic: [lindex $command 0] failed, see $log"
        }
        error "logic: $output"
    }
    return [logic::cpu_seconds $output]
}

proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# ----------------------------------------------------------------------------
# Bench around the model
# ----------------------------------------------------------------------------

# The parameter file is read with string cases that Icarus lacks, so this
# bench is built with Verilator, one build job.
set log [file join $work build_tb_logic.log]
set cpu [run [list verilator --binary --timing -O3 --build-jobs 1 --top-module tb_logic \
                  -Mdir $objects -o Vtb_logic $bench $model $controller] $log]

set log [file join $work tb_logic.log]
set cpu [expr {$cpu + [run [list [file join $objects Vtb_logic] +params=$parameters] $log]}]
set checks [logic::bench [slurp $log]]

# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

# Icarus keeps x and z, which Verilator's two states would hide
set binary [file join $work reset_sar_ctrl.vvp]
set log [file join $work build_reset.log]
set cpu [expr {$cpu + [run [list iverilog -g2012 -o $binary $reset $controller] $log]}]

set log [file join $work reset_sar_ctrl.log]
set cpu [expr {$cpu + [run [list vvp -n $binary] $log]}]
set unknowns [logic::reset [slurp $log]]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

foreach line [dict get $checks failed] {
    puts $line
}
puts "bench_checks = [dict get $checks checks]"
puts "bench_failures = [dict get $checks failures]"
puts "power_on_unknowns = [dict get $unknowns power_on_unknowns]"
puts "reset_points = [dict get $unknowns reset_points]"
puts "reset_unknowns = [dict get $unknowns reset_unknowns]"
puts [format "logic_cpu_s = %.1f" $cpu]
