# ============================================================================
# decks.test  known-answer tests of the benches' own measurements
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] odisar-decks-[pid]]
file mkdir $scratch

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc write {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Title line of the bench, the kit's typical section, the stand-in cells,
# then the rest of the bench with its includes made absolute
proc deck {bench cells {params {}}} {
    global root cases env
    if {![info exists env(PDK_ROOT)]} {
        error "decks: PDK_ROOT is not set"
    }
    set lines [split [slurp [file join $root bench $bench]] \n]
    set text "[lindex $lines 0]\n"
    append text ".lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt\n"
    append text ".param vdd=1.8 vref=1.2 vcm=0.6\n"
    foreach {name value} $params {
        append text ".param $name=$value\n"
    }
    append text ".temp 27\n"
    foreach cell $cells {
        append text [slurp [file join $cases $cell]]
    }
    set body [join [lrange $lines 1 end] \n]
    regsub -all -line {^(\.include\s+)\.\./} $body "\\1[string map {\\ \\\\ & \\&} $root]/" body
    append text $body
    return $text
}

# Every "name = number" line, the last one of a name standing
proc figures {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# ngspice exits 0 after failed measures, so a run is judged by its figures.
# A simulator that could not start or ran out of time is an error instead,
# because it would otherwise look like the expected failure of a bad input.
proc simulate {name bench cells {params {}}} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    write [file join $folder .spiceinit] "set num_threads=1\n"
    write [file join $folder run.sp] [deck $bench $cells $params]

    set here [pwd]
    cd $folder
    try {
        set status [catch {exec -ignorestderr timeout 300 ngspice -b run.sp 2>@1} output options]
    } finally {
        cd $here
    }
    write [file join $folder run.log] $output

    set code 0
    if {$status} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] ne "CHILDSTATUS"} {
            error "decks: ngspice did not run in $folder: $output"
        }
        set code [lindex $error 2]
        if {$code == 124} {
            error "decks: ngspice timed out in $folder"
        }
        if {$code >= 125} {
            error "decks: ngspice could not start in $folder: $output"
        }
    }
    return [dict create folder $folder code $code log $output values [figures $output]]
}

proc settle_post {folder} {
    global root
    set output [exec env SIGNOFF_DIR=$folder [info nameofexecutable] [file join $root bench settling_post.tcl] 2>@1]
    write [file join $folder post.log] $output
    return [figures $output]
}

# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------

proc usable {values name} {
    expr {[dict exists $values $name] && [string is double -strict [dict get $values $name]] && abs([dict get $values $name]) < 1e300}
}

# One line for every figure that is missing, garbled or off its answer
proc misses {values answers} {
    set result {}
    foreach {name answer tolerance} $answers {
        if {![dict exists $values $name]} {
            lappend result "$name missing"
        } elseif {![usable $values $name]} {
            lappend result "$name = [dict get $values $name], not a number"
        } elseif {!(abs([dict get $values $name] - $answer) <= $tolerance)} {
            lappend result [format "%s = %.6g, not %.6g +- %.3g" $name [dict get $values $name] $answer $tolerance]
        }
    }
    return $result
}

# Both edges and the worst present and within the 20 ns row
proc clean_pass {values} {
    foreach name {resolve_rise_ns resolve_fall_ns resolve_ns} {
        if {![usable $values $name] || [dict get $values $name] > 20.0} {
            return 0
        }
    }
    return 1
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

# Wire loads of the product file, which every deck includes through
# sar_core. The lower nodes have none there since the core is drawn.
proc wire {node} {
    global root
    set text [slurp [file join $root spice wires_estimated.spice]]
    set total 0.0
    foreach {- value} [regexp -all -inline -line "^c\\w+\\s+$node\\s+vss\\s+(\[0-9.\]+)f\\s*\$" $text] {
        set total [expr {$total + $value}]
    }
    return $total
}

# Stand-in values in fF: kit unit at typical, the bridged array, 9 fF
# sampler, 25 fF comparator inputs, 7 fF trim cells at code 50
set unit   [expr {2.0 * 4.15 * 4.15}]
set bridge 61.0
set cx     [expr {15 * $unit + $bridge + 40.0 + 9.0 + 25.0 + [wire xp]}]
set cy     [expr {32 * $unit + $bridge + 70.0 + 50 * 7.0 + [wire yp]}]

# Differential top plate move of the MSB, 0.6 V on each bottom plate
set step_mv [expr {1e3 * 2 * 0.6 * 8 * $unit / ($cx - $bridge * $bridge / $cy)}]

# Settling of a first-order move from the step instant to 1/1024 of the
# step, for a move that ramps in over the first 50 ps
proc settle_time {tau} {
    set ramp 0.05
    expr {$tau * log(1024) + $tau * log($tau / $ramp * (exp($ramp / $tau) - 1))}
}

# The same for a move that follows the whole 1 ns ramp around the instant
proc settle_time_centred {tau} {
    expr {$tau * log(1024) + $tau * log(2 * $tau * sinh(0.5 / $tau))}
}

set comparator_cells {comparator_ideal.spice}
set core_cells {array_ideal.spice array_bridged.spice sample_ideal.spice trim_ideal.spice comparator_load.spice switch_slice.spice}

# ----------------------------------------------------------------------------
# Comparator
# ----------------------------------------------------------------------------

test comparator-1 {3 ns rise and 5 ns fall give a 5 ns worst} -body {
    set run [simulate comparator_rise3_fall5 comparator.sp [concat $comparator_cells comparator_rise3_fall5.spice]]
    misses [dict get $run values] {
        resolve_rise_ns  3.0   0.02
        resolve_fall_ns  5.0   0.02
        resolve_ns       5.0   0.02
        cin_ff           25.0  0.1
        supply_ua        7.5   0.01
    }
} -result {}

# 11 uA always and 8 uA more while enabled, which is 10 of the 16 periods
test comparator-2 {5 ns rise and 3 ns fall give a 5 ns worst} -body {
    set run [simulate comparator_rise5_fall3 comparator.sp [concat $comparator_cells comparator_rise5_fall3.spice]]
    misses [dict get $run values] {
        resolve_rise_ns  5.0   0.02
        resolve_fall_ns  3.0   0.02
        resolve_ns       5.0   0.02
        cin_ff           18.0  0.1
        supply_ua        16.0  0.01
    }
} -result {}

# One slow decision of each edge, 4.5 ns rising and 6.5 ns falling, placed
# so that every decision of the second frame is the worst once
foreach {rise fall} {21 27 25 23 29 27} {
    test comparator-slow-$rise-$fall "slow rise in cycle $rise and slow fall in cycle $fall are the worst" -body {
        set params [list \
            slow_rise_from [expr {125 * $rise + 20}]n slow_rise_to [expr {125 * $rise + 120}]n \
            slow_fall_from [expr {125 * $fall + 20}]n slow_fall_to [expr {125 * $fall + 120}]n]
        set run [simulate comparator_slow_$rise\_$fall comparator.sp [concat $comparator_cells comparator_slow.spice] $params]
        misses [dict get $run values] [list \
            rise_$rise       4.5e-9  0.02e-9 \
            fall_$fall       6.5e-9  0.02e-9 \
            resolve_rise_ns  4.5     0.02 \
            resolve_fall_ns  6.5     0.02 \
            resolve_ns       6.5     0.02]
    } -result {}
}

# The inputs still load the plates, so cin_ff shows that the deck ran
test comparator-inverted {an inverted output gets no clean pass of both edges} -body {
    set run [simulate comparator_inverted comparator.sp [concat $comparator_cells comparator_inverted.spice]]
    set values [dict get $run values]
    list [misses $values {cin_ff 25.0 0.1}] [clean_pass $values]
} -result {{} 0}

test comparator-toggle {an output that ignores its inputs gets no clean pass} -body {
    set run [simulate comparator_toggle comparator.sp [concat $comparator_cells comparator_toggle.spice]]
    set values [dict get $run values]
    list [misses $values {cin_ff 25.0 0.1}] [clean_pass $values]
} -result {{} 0}

test comparator-open {an undriven comp_out leaves no decision time} -body {
    set run [simulate comparator_open comparator.sp [concat $comparator_cells comparator_open.spice]]
    set values [dict get $run values]
    list [misses $values {cin_ff 25.0 0.1}] [lmap name {resolve_rise_ns resolve_fall_ns resolve_ns} {usable $values $name}]
} -result {{} {0 0 0}}

# ----------------------------------------------------------------------------
# Node capacitance
# ----------------------------------------------------------------------------

# Bench nodes is the model's node run: a command bench, fed as sign-off
# feeds it, with kit MIM units so that the netlist's couplings can be read
proc nodes_run {name cells} {
    global root cases scratch env
    set folder [file join $scratch $name]
    file mkdir $folder
    write [file join $folder header.spice] ".lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt\n.param vdd=1.8 vref=1.2 vcm=0.6\n.temp 27\n"
    write [file join $folder cells.spice] [join [lmap cell $cells {slurp [file join $cases $cell]}] \n]
    set status [catch {exec -ignorestderr env SIGNOFF_HEADER=[file join $folder header.spice] \
        SIGNOFF_NETLIST=[file join $folder cells.spice] SIGNOFF_DIR=$folder SIGNOFF_VDD=1.8 \
        timeout 300 [info nameofexecutable] [file join $root bench nodes.tcl] 2>@1} output]
    write [file join $folder bench.log] $output
    return [dict create status $status log $output values [figures $output]]
}

set mim_cells {array_mim.spice trim_mim.spice sample_ideal.spice comparator_load.spice switch_slice.spice switch_up_fast.spice}

# Kit MIM at typical: units 2 fF/um2 x (4.15 um)^2, bridge (5.07 um)^2 and
# trim cell (1.98 um)^2. X: 15 units, bridge, own 40 or 46 fF, 9 fF sampler,
# 25 fF comparator, the estimated wire and, on p, the 2 fF wire to bp_p9.
# Y at code 50: 32 units, bridge, 70 fF and 50 cells.
set mim_bridge [expr {2.0 * 5.07 * 5.07}]
set mim_cell   [expr {2.0 * 1.98 * 1.98}]
set mim_xp     [expr {15 * $unit + $mim_bridge + 40.0 + 2.0 + 9.0 + 25.0 + [wire xp]}]
set mim_xn     [expr {15 * $unit + $mim_bridge + 46.0 + 9.0 + 25.0 + [wire xn]}]
set mim_y      [expr {32 * $unit + $mim_bridge + 70.0 + 50 * $mim_cell}]

test nodes-1 {kit MIM array, trim and loads give their totals, side by side} -body {
    set run [nodes_run nodes_mim $mim_cells]
    misses [dict get $run values] [list \
        cu_ff     $unit                           0.01 \
        cx_p_ff   $mim_xp                         0.2 \
        cx_n_ff   $mim_xn                         0.2 \
        cx_ff     [expr {($mim_xp + $mim_xn) / 2}] 0.2 \
        cy_p_ff   $mim_y                          0.5 \
        cy_n_ff   $mim_y                          0.5 \
        cy_ff     $mim_y                          0.5 \
        cb_ff     $mim_bridge                     0.05 \
        trim_step_ff $mim_cell                    0.01]
} -result {}

test nodes-open-bridge {an array without a bridge fails the run} -body {
    set cells [lreplace $mim_cells 0 0 array_mim_open_bridge.spice]
    set run [nodes_run nodes_open_bridge $cells]
    list [dict get $run status] [string match "*0 bridge capacitors*" [dict get $run log]] \
        [lmap name {cx_ff cy_ff cb_ff} {usable [dict get $run values] $name}]
} -result {1 1 {0 0 0}}

test nodes-missing-cell {a missing trim bank fails the run} -body {
    set run [nodes_run nodes_no_trim [lsearch -all -inline -not $mim_cells trim_mim.spice]]
    list [dict get $run status] [lmap name {cx_ff cy_ff cb_ff} {usable [dict get $run values] $name}]
} -result {1 {0 0 0}}

# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

proc settling_answers {tau_up tau_down dip_mv} {
    global step_mv
    list \
        settle_up_ns    [settle_time $tau_up]                    0.05 \
        settle_down_ns  [settle_time $tau_down]                  0.05 \
        settle_ns       [settle_time [expr {max($tau_up, $tau_down)}]]  0.05 \
        step_up_mv      $step_mv                                 0.5 \
        step_down_mv    [expr {-$step_mv}]                       0.5 \
        vref_dip_mv     $dip_mv                                  0.01
}

test settling-1 {5 ns up and 8 ns down, 2 mV and 3 mV reference dips} -body {
    set run [simulate settling_up_fast settling.sp [concat $core_cells switch_up_fast.spice]]
    set values [dict merge [dict get $run values] [settle_post [dict get $run folder]]]
    misses $values [settling_answers 5.0 8.0 3.0]
} -result {}

test settling-2 {9 ns up and 6 ns down, 3.5 mV and 1.5 mV reference dips} -body {
    set run [simulate settling_down_fast settling.sp [concat $core_cells switch_down_fast.spice]]
    set values [dict merge [dict get $run values] [settle_post [dict get $run folder]]]
    misses $values [settling_answers 9.0 6.0 3.5]
} -result {}

# The plates start to move with the control ramp, half a nanosecond ahead of
# the step instant, and the whole move is the step
test settling-early {a move that starts inside the control ramp keeps its whole step} -body {
    set run [simulate settling_follow settling.sp [concat $core_cells switch_follow.spice]]
    set values [dict merge [dict get $run values] [settle_post [dict get $run folder]]]
    misses $values [list \
        settle_up_ns    [settle_time_centred 5.0]  0.05 \
        settle_down_ns  [settle_time_centred 8.0]  0.05 \
        step_up_mv      $step_mv                   0.5 \
        step_down_mv    [expr {-$step_mv}]         0.5]
} -result {}

test settling-missing-cell {a missing switch bank fails the post step} -body {
    set run [simulate settling_no_switch settling.sp $core_cells]
    set failed [catch {settle_post [dict get $run folder]} message]
    list [string match "*unknown subckt*sar_switch*" [dict get $run log]] $failed [string match "*cannot read*settle.dat*" $message]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Clean-up
# ----------------------------------------------------------------------------

if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $scratch
} else {
    puts "decks.test: runs kept in $scratch"
}

cleanupTests
