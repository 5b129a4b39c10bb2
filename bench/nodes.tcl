# ============================================================================
# nodes.tcl  total capacitance of X and Y on transistors
# ============================================================================
# The model's own node run (params::nodes): each step's charge comes from
# every coupling of the netlist, wiring included, so that bench nodes and
# the model print one figure for each node. By hand it takes -corner NAME.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model params.tcl]
source [file join $root bench corner.tcl]

set cells       {sar_sample sar_array sar_trim sar_switch sar_comp}
set corner_name ""
set code        50

foreach {option value} $argv {
    switch -- $option {
        -corner {set corner_name $value}
        default {error "nodes: unknown option $option"}
    }
}

lassign [corner::setup $root nodes nodes $corner_name $cells] vdd header netlist folder

set caps  [params::capacitors $netlist]
set nodes [params::nodes $folder $header $netlist $vdd $caps]
set steps [params::trim_steps $nodes $caps]

# X as the model takes it, the mean of codes 0 and 127; Y at trim code 50
# from the trim steps of the model
set trim 0.0
foreach bit {0 1 2 3 4 5 6} step $steps {
    if {($code >> $bit) & 1} {
        set trim [expr {$trim + $step}]
    }
}
puts [format "cu_ff = %.4f" [dict get $nodes unit]]
foreach side {p n} {
    puts [format "cx_${side}_ff = %.3f" [expr {([dict get $nodes cx${side}0] + [dict get $nodes cx${side}127]) / 2}]]
    puts [format "cy_${side}_ff = %.3f" [expr {[dict get $nodes cy${side}0] + $trim}]]
    puts [format "cb_${side}_ff = %.3f" [expr {([dict get $nodes cb${side}0] + [dict get $nodes cb${side}127]) / 2}]]
}
puts [format "cx_ff = %.3f" [expr {([dict get $nodes cx0] + [dict get $nodes cx127]) / 2}]]
puts [format "cy_ff = %.3f" [expr {[dict get $nodes cy0] + $trim}]]
puts [format "cb_ff = %.3f" [expr {([dict get $nodes cb0] + [dict get $nodes cb127]) / 2}]]
puts [format "trim_step_ff = %.4f" [expr {[lindex $steps 0]}]]
puts [format "cpu_s = %.1f" $params::cpu]
