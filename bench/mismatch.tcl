# ============================================================================
# mismatch.tcl  comparator offset over many mismatch seeds
# ============================================================================
# tclsh bench/mismatch.tcl run -corner NAME -first N -last M -folder DIR
#     runs the model's offset deck for seeds N to M and writes DIR/offsets.rec
# tclsh bench/mismatch.tcl summary -first N -last M RECORD...
#     prints the spread of the records, which must hold seeds N to M

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model params.tcl]
source [file join $root meas offset.tcl]
source [file join $root bench corner.tcl]

set budget_mv 3.5

proc option {options name} {
    if {![dict exists $options $name]} {
        error "mismatch: give $name"
    }
    return [dict get $options $name]
}

proc seed_range {options} {
    set first [option $options -first]
    set last [option $options -last]
    if {![string is integer -strict $first] || ![string is integer -strict $last]
        || $first < 1 || $last < $first} {
        error "mismatch: no seeds from '$first' to '$last'"
    }
    return [list $first $last]
}

set mode [lindex $argv 0]
set arguments [lrange $argv 1 end]
set options [dict create]
while {[llength $arguments] > 0 && [string match -* [lindex $arguments 0]]} {
    if {[llength $arguments] < 2} {
        error "mismatch: [lindex $arguments 0] has no value"
    }
    dict set options [lindex $arguments 0] [lindex $arguments 1]
    set arguments [lrange $arguments 2 end]
}

switch -- $mode {
    run {
        if {[llength $arguments] > 0} {
            error "mismatch: unexpected arguments '$arguments'"
        }
        lassign [seed_range $options] first last
        set folder [file normalize [option $options -folder]]
        file mkdir $folder
        set seeds {}
        for {set seed $first} {$seed <= $last} {incr seed} {
            lappend seeds $seed
        }
        lassign [corner::files $root $folder [option $options -corner] {sar_comp}] vdd header netlist
        set offsets [params::offset $folder $header $netlist $vdd $seeds]
        offset::write [file join $folder offsets.rec] $seeds $offsets $params::cpu
        puts "seeds $first to $last: [llength $offsets] offsets, [format %.1f $params::cpu] s of CPU"
    }
    summary {
        lassign [seed_range $options] first last
        lassign [offset::merge $arguments $first $last] values cpu
        set result [offset::summary $values]
        puts "seeds = $first to $last"
        puts "samples = [dict get $result count]"
        puts [format "offset_sigma_mv = %.4f" [dict get $result sigma]]
        puts [format "offset_mean_mv = %.4f" [dict get $result mean]]
        puts [format "offset_worst_mv = %.4f" [dict get $result worst]]
        puts [format "offset_worst_signed_mv = %.4f" [dict get $result worst_signed]]
        puts "offset_worst_seed = [dict get $result worst_seed]"
        puts [format "reach_sigma_mv = %.4f" [offset::reach_sigma [dict get $result sigma] [dict get $result count] $budget_mv]]
        puts [format "cpu_s = %.1f" $cpu]
    }
    default {
        error "mismatch: the first argument is run or summary, not '$mode'"
    }
}
