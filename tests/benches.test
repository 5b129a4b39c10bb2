# ============================================================================
# benches.test  known-answer tests of the block benches' measurements
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] odisar-benches-[pid]]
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
# then the rest of the bench, as sign-off assembles a deck
proc deck {bench cells} {
    global root cases env
    if {![info exists env(PDK_ROOT)]} {
        error "benches: PDK_ROOT is not set"
    }
    set lines [split [slurp [file join $root bench $bench]] \n]
    set text "[lindex $lines 0]\n"
    append text ".lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt\n"
    append text ".param vdd=1.8 vref=1.2 vcm=0.6\n.temp 27\n"
    foreach cell $cells {
        append text [slurp [file join $cases $cell]]
    }
    append text [join [lrange $lines 1 end] \n]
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

# ngspice exits 0 after failed measures, so a run is judged by its figures
# and its error lines. A simulator that could not start or ran out of time
# is an error instead, because it would otherwise look like the expected
# failure of a bad input.
proc simulate {name bench cells} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    write [file join $folder .spiceinit] "set num_threads=1\n"
    write [file join $folder run.sp] [deck $bench $cells]

    set here [pwd]
    cd $folder
    try {
        set status [catch {exec -ignorestderr timeout 300 ngspice -b run.sp 2>@1} output options]
    } finally {
        cd $here
    }
    write [file join $folder run.log] $output

    if {$status} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] ne "CHILDSTATUS"} {
            error "benches: ngspice did not run in $folder: $output"
        }
        set code [lindex $error 2]
        if {$code == 124} {
            error "benches: ngspice timed out in $folder"
        }
        if {$code >= 125} {
            error "benches: ngspice could not start in $folder: $output"
        }
    }
    set errors [regexp -all -line {^Error} $output]
    return [dict create folder $folder log $output errors $errors values [figures $output]]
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

# A clean run has no error line of ngspice
proc clean {run} {
    if {[dict get $run errors] > 0} {
        return "[dict get $run errors] ngspice errors in [dict get $run folder]"
    }
    return {}
}

# A run that failed, either by an error line or by leaving the figure out
proc failed {run names} {
    set values [dict get $run values]
    set usable 0
    foreach name $names {
        incr usable [usable $values $name]
    }
    expr {[dict get $run errors] > 0 || $usable == 0}
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

set pi        [expr {acos(-1.0)}]

proc atanh {x} {
    expr {0.5 * log((1.0 + $x) / (1.0 - $x))}
}
set boltzmann 1.380649e-23
set kelvin    300.15

# Kit MIM at typical, 2 fF/um2 over (w + 0.15 um)(l + 0.15 um)
proc mim {width length} {
    expr {2e-15 * ($width + 0.15) * ($length + 0.15)}
}

# Plate of bench sample: 400 fF of stand-in and a 17.3 um square
set plate [expr {400e-15 + [mim 17.3 17.3]}]

# Input of bench sample at the sampling instant of conversion k (sample
# crosses mid-supply 625.5 ns into the period), and its slope in V/s
proc sine {k} {
    global pi
    set frequency 240.1e3
    set amplitude 0.485
    set phase     [expr {(90.0 - 360.0 * $frequency * (2e-6 + 625.5e-9)) * $pi / 180.0}]
    set angle     [expr {2.0 * $pi * $frequency * ($k * 2e-6 + 625.5e-9) + $phase}]
    list [expr {$amplitude * sin($angle)}] [expr {2.0 * $pi * $frequency * $amplitude * cos($angle)}]
}

# Held error of each pin over conversions 1 to 8, p then n, for a plate
# that lags its pin by tau, holds delay late and then steps by
# (pedestal + gain * plate)
proc pin_errors {delay tau pedestal gain} {
    set errors {}
    for {set k 1} {$k <= 8} {incr k} {
        lassign [sine $k] swing slope
        foreach pin [list [expr {0.6 + $swing}] [expr {0.6 - $swing}]] rate [list $slope [expr {-$slope}]] {
            lappend errors [expr {($pedestal + $gain * $pin + ($delay - $tau) * $rate) / (1.0 - $gain)}]
        }
    }
    return $errors
}

proc largest {values} {
    set result 0.0
    foreach value $values {
        set result [expr {max($result, abs($value))}]
    }
    return $result
}

# Series resistance r0 + r1 * pin on the on-resistance copy, its pin 1 kohm
# from a source and its plate 20 kohm from a pull 0.2 V above the source
proc switch_resistance {source r0 r1} {
    set resistance $r0
    for {set step 0} {$step < 50} {incr step} {
        set current [expr {0.2 / (21e3 + $resistance)}]
        set resistance [expr {$r0 + $r1 * ($source + 1e3 * $current)}]
    }
    return $resistance
}

# Settling of a first-order plate to 0.1 % of its step. The conduction
# crosses its middle delay after the middle of the 50 ps request ramp, which
# is 25 ps after the controller edge on a rising request and 25 ps before it
# on a falling one.
proc settle {delay tau} {
    expr {1e9 * (25e-12 + $delay + $tau * log(1000.0))}
}

proc release {delay tau} {
    expr {1e9 * (-25e-12 + $delay + $tau * log(1000.0))}
}

# Time after the middle of the request ramp at which a switch of the
# switch_gates stand-in passes the fraction share of its conduction, rising
# or falling, for a delay of its RC
proc crossing {delay share sense} {
    set level [expr {0.5 + 0.025 * [atanh [expr {2.0 * $share - 1.0}]]}]
    set tau   [expr {$delay / log(2.0)}]
    if {$sense eq "rise"} {
        return [expr {$tau * log(1.0 / (1.0 - $level))}]
    }
    expr {$tau * log(1.0 / $level)}
}

# Comparator_noise stand-in: tint from the RC of tint / ln 2 and the 1 mV
# threshold at vdd/4, and the white input-referred density of the two
# resistors, p taking gm from the input and n none, weighted by the window
proc tint_seen {tint} {
    set level [expr {0.5 + 1e-3 * [atanh -0.5]}]
    expr {$tint / log(2.0) * log(1.0 / (1.0 - $level))}
}

proc noise {gm rp rn tint} {
    global boltzmann kelvin
    set density [expr {4.0 * $boltzmann * $kelvin / ($gm * $gm) * (1.0 / $rp + $rn / ($rp * $rp))}]
    expr {1e6 * sqrt($density / (2.0 * [tint_seen $tint]))}
}

# ----------------------------------------------------------------------------
# Sampling switch
# ----------------------------------------------------------------------------

# 400 ohm and 2 ns late on a 1.009 pF plate behind 1 kohm: tau 1.4126 ns,
# aperture (2 - 1.4126) / 0.996 = 0.590 ns. Pedestal -3 mV / 0.996, gain
# 0.4 % / 0.996. Droop 0.6 mV falling in conversion 2 and 0.9 mV rising in
# conversion 6, over 1 us, gives 0.9 mV / 0.996. Supply 5 uA and 8 uA while
# sample is high (0.3125 of a period) gives 7.5 uA. Gates 7 mV and 12 mV
# over vdd give 12 mV, a net 6 mV over vdd and one 4 mV under vss give 6 mV.
test sample-1 {400 ohm switch, late by 2 ns, -3 mV pedestal, 0.4 % gain} -body {
    set tau    [expr {1.4e3 * $plate}]
    set errors [pin_errors 2e-9 $tau -3e-3 4e-3]
    set run    [simulate sample_linear sample.sp {sample_model.spice sample_linear.spice}]
    concat [clean $run] [misses [dict get $run values] [list \
        aperture_ns         [expr {1e9 * (2e-9 - $tau) / 0.996}]   0.05 \
        pedestal_mv         [expr {-3.0 / 0.996}]                  0.03 \
        gain_error_pct      [expr {0.4 / 0.996}]                   0.003 \
        residual_pin_mv     0.0                                    0.06 \
        residual_diff_mv    0.0                                    0.06 \
        track_error_mv      [expr {1e3 * [largest $errors]}]       0.06 \
        high_pin_error_mv   [expr {1e3 * [lindex $errors 0]}]      0.03 \
        low_pin_error_mv    [expr {1e3 * [lindex $errors 1]}]      0.03 \
        hold_droop_mv       [expr {0.9 / 0.996}]                   0.005 \
        ron_ohm             400.0                                  0.5 \
        ron_low_ohm         400.0                                  0.5 \
        supply_ua           7.5                                    0.01 \
        overstress_mv       12.0                                   0.01 \
        logic_overshoot_mv  6.0                                    0.01]]
} -result {}

# 300 ohm + 200 ohm/V and 0.3 ns late: the differential lag is set by the
# switch at 0.6 V (420 ohm), so the aperture is (0.3 - 1.4328) / 1.003
# = -1.129 ns. Gain -0.3 % / 1.003. Droop 0.8 mV falling in conversion 2
# and 0.5 mV rising in conversion 7 gives 0.8 mV / 1.003. Supply 2 uA and
# 16 uA while sample is high gives 7 uA. Gates 11 mV and 5 mV over vdd give
# 11 mV, a net 3 mV over vdd and one 5 mV under vss give 5 mV. The pins'
# lags differ, so the pin fit is not checked.
test sample-2 {pin-dependent switch, early, the worst of each pair swapped} -body {
    set tau [expr {(1e3 + 300.0 + 200.0 * 0.6) * $plate}]
    set run [simulate sample_swapped sample.sp {sample_model.spice sample_swapped.spice}]
    concat [clean $run] [misses [dict get $run values] [list \
        aperture_ns         [expr {1e9 * (0.3e-9 - $tau) / 1.003}]  0.05 \
        gain_error_pct      [expr {-0.3 / 1.003}]                   0.003 \
        hold_droop_mv       [expr {0.8 / 1.003}]                    0.005 \
        ron_ohm             [switch_resistance 1.1 300.0 200.0]     0.5 \
        ron_low_ohm         [switch_resistance 0.1 300.0 200.0]     0.5 \
        supply_ua           7.0                                     0.01 \
        overstress_mv       11.0                                    0.01 \
        logic_overshoot_mv  5.0                                     0.01]]
} -result {}

test sample-missing-cell {a missing switch pair fails the run} -body {
    set run [simulate sample_missing sample.sp {}]
    list [string match "*unknown subckt*sar_sample*" [dict get $run log]] \
        [failed $run {track_error_mv pedestal_mv aperture_ns ron_ohm}]
} -result {1 1}

# The ideal pair has no bootstrap nets, so the stress figures have nothing
# to read
test sample-no-nets {a switch pair without its bootstrap nets fails the run} -body {
    set run [simulate sample_no_nets sample.sp {sample_ideal.spice}]
    list [string match "*xdut.gate_p*" [dict get $run log]] [failed $run {overstress_mv}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Bottom-plate switches
# ----------------------------------------------------------------------------

# Least gap of the eight transitions of a bit, each the closing switch's
# crossing less the opening switch's. vref switches count from half
# conduction, ground switches from a sixth, and the vcm pair from half
# next to vcm or vref and from a sixth next to ground. Exits fall through
# the request ramp, so the crossings of both switches move by the same 50 ps.
proc least_gap {delays} {
    dict with delays {}
    set sixth [expr {1.0 / 6.0}]
    set gaps [list \
        [expr {[crossing $on_ref_p 0.5 rise] - [crossing $off_cm 0.5 fall]}] \
        [expr {[crossing $on_gnd_n $sixth rise] - [crossing $off_cm 0.5 fall]}] \
        [expr {[crossing $on_cm 0.5 rise] - [crossing $off_ref_p 0.5 fall]}] \
        [expr {[crossing $on_cm $sixth rise] - [crossing $off_gnd_n $sixth fall]}] \
        [expr {[crossing $on_gnd_p $sixth rise] - [crossing $off_cm 0.5 fall]}] \
        [expr {[crossing $on_ref_n 0.5 rise] - [crossing $off_cm 0.5 fall]}] \
        [expr {[crossing $on_cm $sixth rise] - [crossing $off_gnd_p $sixth fall]}] \
        [expr {[crossing $on_cm 0.5 rise] - [crossing $off_ref_n 0.5 fall]}]]
    expr {1e9 * [tcl::mathfunc::min {*}$gaps]}
}

# Defaults of switch_gate_slice
set gate_delays {
    on_ref_p 0.9e-9 off_ref_p 0.3e-9 on_gnd_p 1.1e-9 off_gnd_p 0.4e-9
    on_cm 1.5e-9 off_cm 0.2e-9 on_ref_n 1.3e-9 off_ref_n 0.25e-9
    on_gnd_n 0.7e-9 off_gnd_n 0.35e-9
}

# Worst settling of a bit over p hi, n hi, p lo and n lo, and worst return
# to vcm over p from hi, n from hi, p from lo and n from lo. In hi the p
# plate goes through its vref switch and the n plate through its ground
# switch, in lo the reverse.
proc settle_worst {delays taus} {
    dict with delays {}
    lassign $taus ref_p gnd_p ref_n gnd_n
    tcl::mathfunc::max [settle $on_ref_p $ref_p] [settle $on_gnd_n $gnd_n] \
        [settle $on_gnd_p $gnd_p] [settle $on_ref_n $ref_n]
}

proc return_worst {delays taus} {
    dict with delays {}
    lassign $taus ref_p gnd_p ref_n gnd_n
    tcl::mathfunc::max [release $off_ref_p $ref_p] [release $off_gnd_n $gnd_n] \
        [release $off_gnd_p $gnd_p] [release $off_ref_n $ref_n]
}

# Bit 9 worst entering lo on p (1.1 + 0.025 + 7 ln 1000 = 49.48 ns) and
# returning from lo on p (48.73 ns), bit 5 worst entering lo on n
# (25.50 ns). Least gap entering hi on n, 0.46 ns. Ten slices of 1 uA from
# vdd, 0.5 uA from vref and 0.2 uA into vcm. Settling is read on the raw
# time points, which are up to 0.1 ns apart.
test switch-1 {gaps and settling with the worst on the p side} -body {
    set run [simulate switch_timed_a switch.sp {switch_gates.spice switch_timed_a.spice}]
    concat [clean $run] [misses [dict get $run values] [list \
        nonoverlap_ns    [least_gap $gate_delays]                                   0.04 \
        settle_ns        [settle_worst $gate_delays {4e-9 7e-9 5e-9 6e-9}]          0.12 \
        settle_lower_ns  [settle_worst $gate_delays {2e-9 3e-9 3.5e-9 2.5e-9}]      0.12 \
        return_ns        [return_worst $gate_delays {4e-9 7e-9 5e-9 6e-9}]          0.12 \
        supply_ua        10.0                                                       0.01 \
        vref_ua          5.0                                                        0.01 \
        vcm_ua           -2.0                                                       0.01]]
} -result {}

# Bit 9 worst entering hi on n (0.9 + 0.025 + 7 ln 1000 = 49.28 ns) and
# returning from hi on n (48.68 ns), bit 5 worst entering hi on p
# (25.10 ns). Least gap entering lo on p, 0.27 ns.
test switch-2 {gaps and settling with the worst on the n side} -body {
    set delays [dict replace $gate_delays on_gnd_p 0.5e-9 on_gnd_n 0.9e-9]
    set run [simulate switch_timed_b switch.sp {switch_gates.spice switch_timed_b.spice}]
    concat [clean $run] [misses [dict get $run values] [list \
        nonoverlap_ns    [least_gap $delays]                                   0.04 \
        settle_ns        [settle_worst $delays {5e-9 4e-9 3e-9 7e-9}]          0.12 \
        settle_lower_ns  [settle_worst $delays {3.5e-9 2e-9 2.5e-9 3e-9}]      0.12 \
        return_ns        [return_worst $delays {5e-9 4e-9 3e-9 7e-9}]          0.12 \
        supply_ua        10.0                                                  0.01 \
        vref_ua          5.0                                                   0.01 \
        vcm_ua           -2.0                                                  0.01]]
} -result {}

# The p vref switch closes 0.1 ns after the request and the vcm pair opens
# at 0.4 ns, a gap of -0.3 ns. Once in each of the ten bits 1 mA flows from
# vref into vcm for 0.3 ns, 3 pC over 4 us, 0.75 uA on top of the loads.
test switch-shoot {a vref switch that closes early overlaps and draws shoot-through} -body {
    set run [simulate switch_shoot switch.sp {switch_gates.spice switch_shoot.spice}]
    concat [clean $run] [misses [dict get $run values] {
        nonoverlap_ns  -0.3   0.04
        supply_ua      10.0   0.01
        vref_ua        5.75   0.03
        vcm_ua         -2.75  0.03
    }]
} -result {}

test switch-missing-cell {a missing switch bank fails the run} -body {
    set run [simulate switch_missing switch.sp {}]
    list [string match "*unknown subckt*sar_switch*" [dict get $run log]] \
        [failed $run {nonoverlap_ns settle_ns return_ns}]
} -result {1 1}

# The first-order bank of the settling tests has no gate nets
test switch-no-gates {a switch bank without its gate nets fails the run} -body {
    set run [simulate switch_no_gates switch.sp {switch_slice.spice switch_up_fast.spice}]
    list [string match "*xdut.mid9*" [dict get $run log]] [failed $run {nonoverlap_ns}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Comparator noise
# ----------------------------------------------------------------------------

# 0.2 mS into 10 kohm on both nodes: 4kT / gm^2 (1/10k + 10k/10k^2), and
# the window of a 1 ns integration passes 1 / (2 tint) of a white density,
# 203.7 uV. The window is cut at 100 kHz and 100 GHz and integrated on 20
# points a decade, which loses about 0.2 %.
test comparator-noise-1 {resistor noise over a 1 ns integration} -body {
    set run [simulate comparator_noise_1ns comparator_noise.sp {comparator_noise_model.spice comparator_noise_1ns.spice}]
    concat [clean $run] [misses [dict get $run values] [list \
        tint_ns   [expr {1e9 * [tint_seen 1e-9]}]       0.005 \
        noise_uv  [noise 0.2e-3 10e3 10e3 1e-9]         [expr {0.01 * [noise 0.2e-3 10e3 10e3 1e-9]}]]]
} -result {}

test comparator-noise-2 {twice the integration time gives 1/sqrt(2) of the noise} -body {
    set run [simulate comparator_noise_2ns comparator_noise.sp {comparator_noise_model.spice comparator_noise_2ns.spice}]
    concat [clean $run] [misses [dict get $run values] [list \
        tint_ns   [expr {1e9 * [tint_seen 2e-9]}]       0.01 \
        noise_uv  [noise 0.2e-3 10e3 10e3 2e-9]         [expr {0.01 * [noise 0.2e-3 10e3 10e3 2e-9]}]]]
} -result {}

# The n node carries no signal, so its resistor is referred through the p
# node's gain: 10 kohm on p and 40 kohm on n give 322.1 uV, the reverse
# 80.5 uV.
foreach {name rp rn} {p10k_n40k 10e3 40e3 p40k_n10k 40e3 10e3} {
    test comparator-noise-$name "unequal resistors, $name" -body {
        set run [simulate comparator_noise_$name comparator_noise.sp [list comparator_noise_model.spice comparator_noise_$name.spice]]
        concat [clean $run] [misses [dict get $run values] [list \
            noise_uv  [noise 0.2e-3 $rp $rn 1e-9]  [expr {0.01 * [noise 0.2e-3 $rp $rn 1e-9]}]]]
    } -result {}
}

# No gain to refer the noise through, so the figure is either left out or
# far beyond any budget, never a small pass
test comparator-noise-deaf {integration nodes that ignore the pins give no usable noise} -body {
    set run [simulate comparator_noise_deaf comparator_noise.sp {comparator_noise_model.spice comparator_noise_deaf.spice}]
    set values [dict get $run values]
    expr {[failed $run {noise_uv}] || [dict get $values noise_uv] > 1e6}
} -result 1

test comparator-noise-missing-cell {a missing comparator fails the run} -body {
    set run [simulate comparator_noise_missing comparator_noise.sp {}]
    list [string match "*unknown subckt*sar_comp*" [dict get $run log]] [failed $run {noise_uv tint_ns}]
} -result {1 1}

# The ideal comparator has no integration nodes
test comparator-noise-no-nodes {a comparator without its integration nodes fails the run} -body {
    set run [simulate comparator_noise_no_nodes comparator_noise.sp {comparator_ideal.spice comparator_rise3_fall5.spice}]
    failed $run {noise_uv}
} -result 1

# ----------------------------------------------------------------------------
# Comparator memory
# ----------------------------------------------------------------------------

# Each evaluation leaves alpha of the plate voltage behind, 0.06 % after a
# high decision and 0.03 % after a low one. The largest is the +0.9 V
# evaluation of the second frame, 0.54 mV, and the plates hold it through
# the rest of the cycle, so the kick is the same.
test comparator-memory-high {memory after a high decision is the worst} -body {
    set run [simulate comparator_memory_high comparator_memory.sp {comparator_ideal.spice comparator_memory_model.spice comparator_memory_high.spice}]
    concat [clean $run] [misses [dict get $run values] {
        decisions             20    0
        wrong_decisions       0     0
        memory_mv             0.54  0.005
        memory_full_scale_mv  0.54  0.005
        kick_mv               0.54  0.005
    }]
} -result {}

# 0.03 % after a high decision and 0.05 % after a low one: the -0.9 V
# evaluation of the first frame, 0.45 mV
test comparator-memory-low {memory after a low decision is the worst} -body {
    set run [simulate comparator_memory_low comparator_memory.sp {comparator_ideal.spice comparator_memory_model.spice comparator_memory_low.spice}]
    concat [clean $run] [misses [dict get $run values] {
        decisions             20    0
        wrong_decisions       0     0
        memory_mv             0.45  0.005
        memory_full_scale_mv  0.45  0.005
        kick_mv               0.45  0.005
    }]
} -result {}

# -2 mV of offset decides every +1 mV residue low, three in the first frame
# and four in the second
test comparator-memory-offset {an offset comparator makes seven wrong decisions} -body {
    set run [simulate comparator_memory_offset comparator_memory.sp {comparator_ideal.spice comparator_memory_model.spice comparator_memory_offset.spice}]
    concat [clean $run] [misses [dict get $run values] {
        decisions        20   0
        wrong_decisions  7    0
        memory_mv        0.0  0.001
    }]
} -result {}

test comparator-memory-inverted {an inverted comparator makes every decision wrong} -body {
    set run [simulate comparator_memory_inverted comparator_memory.sp {comparator_ideal.spice comparator_memory_model.spice comparator_memory_inverted.spice}]
    concat [clean $run] [misses [dict get $run values] {
        decisions        20  0
        wrong_decisions  20  0
    }]
} -result {}

test comparator-memory-missing-cell {a missing comparator fails the run} -body {
    set run [simulate comparator_memory_missing comparator_memory.sp {}]
    list [string match "*unknown subckt*sar_comp*" [dict get $run log]] [failed $run {memory_mv memory_full_scale_mv}]
} -result {1 1}

test comparator-memory-ports {a comparator with a port left out fails the run} -body {
    set run [simulate comparator_memory_ports comparator_memory.sp {comparator_ideal.spice comparator_memory_model.spice comparator_memory_ports.spice}]
    failed $run {memory_mv}
} -result 1

# ----------------------------------------------------------------------------
# Clean-up
# ----------------------------------------------------------------------------

if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $scratch
} else {
    puts "benches.test: runs kept in $scratch"
}

cleanupTests
