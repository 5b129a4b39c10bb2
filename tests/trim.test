# ============================================================================
# trim.test  known-answer tests of the trim bench and its measurement
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] odisar-trim-[pid]]
file mkdir $scratch
source [file join $root meas trim.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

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

# ----------------------------------------------------------------------------
# Synthetic bridge errors
# ----------------------------------------------------------------------------

# D = 32 - A / (K + t) with its zero at code 46.3
set hyper_k 175.0
set hyper_a [expr {32.0 * ($hyper_k + 46.3)}]
set codes   {0 1 127}
for {set code 40} {$code <= 72} {incr code} {
    lappend codes $code
}
set codes [lsort -integer $codes]

proc hyper {code} {
    global hyper_k hyper_a
    expr {32.0 - $hyper_a / ($hyper_k + $code)}
}

proc hyper_table {{shift 0.0}} {
    global codes
    lmap code $codes {list $code [expr {[hyper $code] + $shift}]}
}

# Linear interpolation between the two codes that hold the zero
proc crossing {low} {
    set a [hyper $low]
    set b [hyper [expr {$low + 1}]]
    expr {$low - $a / ($b - $a)}
}

test zero-1 {zero and step of a hyperbolic bridge error} -body {
    lassign [trim::zero [hyper_table]] zero step
    list [near $zero [crossing 46] 1e-9] [near $step [expr {[hyper 47] - [hyper 46]}] 1e-12]
} -result {1 1}

test zero-order {the zero does not depend on the order of the codes} -body {
    lassign [trim::zero [lreverse [hyper_table]]] zero
    near $zero [crossing 46] 1e-9
} -result 1

test zero-none-low {a bank that never reaches zero reads above code 127} -body {
    lassign [trim::zero [hyper_table -20.0]] zero
    expr {$zero > 127}
} -result 1

test zero-none-high {a bank above zero everywhere reads below code 0} -body {
    lassign [trim::zero [hyper_table 20.0]] zero
    expr {$zero < 0}
} -result 1

test zero-short {a single code fails} -body {
    trim::zero {{50 0.1}}
} -returnCodes error -match glob -result {*two codes*}

# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

# Every code from 64 up moves by one more step, so the step 63 to 64 doubles
proc planted {at extra} {
    lmap row [hyper_table] {
        lassign $row code error
        if {$code > $at && $code <= 72} {
            set error [expr {$error + $extra * ([hyper [expr {$at + 1}]] - [hyper $at])}]
        }
        list $code $error
    }
}

test steps-1 {a smooth bank has no deviation and its largest step at code 40} -body {
    lassign [trim::steps [hyper_table] 40 72] largest deviation
    list [near $largest [expr {[hyper 41] - [hyper 40]}] 1e-12] [expr {$deviation < 0.01}]
} -result {1 1}

foreach {at order} {63 plain 63 reversed 45 plain 45 reversed} {
    test steps-double-$at-$order "a doubled step from $at is found ($order order)" -body {
        set table [planted $at 1.0]
        if {$order eq "reversed"} {
            set table [lreverse $table]
        }
        lassign [trim::steps $table 40 72] largest deviation worst
        list [near $deviation 1.0 0.02] $worst
    } -result [list 1 $at]
}

test steps-reversed-bit {a step that goes back gives a deviation above 1} -body {
    lassign [trim::steps [planted 55 -2.0] 40 72] largest deviation worst
    list [expr {$deviation > 1.5}] [expr {$worst in {55 56}}]
} -result {1 1}

test steps-missing {a missing code inside the range fails} -body {
    set table [lsearch -all -inline -not -index 0 [hyper_table] 57]
    trim::steps $table 40 72
} -returnCodes error -match glob -result {*code 57*}

# ----------------------------------------------------------------------------
# Worst cases and reach
# ----------------------------------------------------------------------------

test worst-1 {largest magnitude in either order, sign kept} -body {
    set values [dict create a 0.01 b -0.04 c 0.03]
    list [trim::worst $values {a b c}] [trim::worst $values {c b a}]
} -result {{b -0.04} {b -0.04}}

test extreme-1 {largest and smallest in either order} -body {
    set values [dict create p6 1.02 p0 0.98 n6 0.21 n0 0.18]
    list [trim::extreme $values {p6 p0 n6 n0} max] [trim::extreme $values {n0 n6 p0 p6} max] \
         [trim::extreme $values {p6 p0 n6 n0} min] [trim::extreme $values {n0 n6 p0 p6} min]
} -result {{p6 1.02} {p6 1.02} {n0 0.18} {n0 0.18}}

test need-1 {4 sigma of 3.5 mV at 2.1 mV a LSB, plus 1 LSB} -body {
    near [trim::need 3.5 2.1] [expr {14.0 / 2.1 + 1.0}] 1e-12
} -result 1

test need-bad {a zero LSB fails} -body {
    trim::need 3.5 0
} -returnCodes error -match glob -result {*positive*}

foreach {name value} {nan nan inf inf word abc number 1.2.3} {
    test value-garbled-$name "a value of $value fails" -body {
        trim::value [dict create d_code_50 $value] d_code_50
    } -returnCodes error -match glob -result {*not a number*}
}

test value-missing {a missing value fails} -body {
    trim::value [dict create d_code_50 0.1] d_code_51
} -returnCodes error -match glob -result {*no value for d_code_51*}

test read-missing {a missing log fails} -body {
    trim::read_log [file join $scratch none run.log]
} -returnCodes error -match glob -result {*cannot read*}

# ----------------------------------------------------------------------------
# Post script on written logs
# ----------------------------------------------------------------------------

set plates {p6 p5 p4 p3 p2 p1 p0 n6 n5 n4 n3 n2 n1 n0}

# A log as bench/trim.sp prints it, from the hyperbola; one free plate and
# one drift stand out
proc synthetic_log {} {
    global codes plates
    set text ""
    foreach code $codes {
        append text [format "d_code_%d = %.9e\n" $code [hyper $code]]
    }
    foreach code {1 50 127} lsb {2.15 2.14 2.13} {
        append text "lsb_mv_$code = $lsb\n"
        append text "drift_fifth_$code = [expr {$code == 127 ? 0.004 : -0.003}]\n"
        append text "drift_tenth_$code = [expr {$code == 50 ? -0.012 : 0.002}]\n"
        append text "swing_up_$code = 0.003\n"
        append text "swing_down_$code = [expr {$code == 1 ? -0.007 : 0.001}]\n"
        foreach side {p n} {
            append text "lower_max_${side}_$code = 1.02            at=  3.5e-06\n"
            append text "lower_min_${side}_$code = 0.18            at=  4.5e-06\n"
        }
        foreach plate $plates {
            set high [expr {$code == 1 && $plate eq "n3" ? 1.04 : 1.01}]
            set low [expr {$code == 1 && $plate eq "p5" ? 0.16 : 0.2}]
            append text "free_max_${plate}_$code = $high      at=  3.5e-06\n"
            append text "free_min_${plate}_$code = $low       at=  4.5e-06\n"
        }
    }
    return $text
}

proc post {name text} {
    global root scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    if {$text ne ""} {
        write [file join $folder run.log] $text
    }
    set status [catch {exec env SIGNOFF_DIR=$folder [info nameofexecutable] [file join $root bench trim_post.tcl] 2>@1} output]
    write [file join $folder post.log] $output
    list $status [trim::read_log [file join $folder post.log]] $output
}

proc misses {values answers} {
    set result {}
    foreach {name answer tolerance} $answers {
        if {[catch {trim::value $values $name} value]} {
            lappend result $value
        } elseif {!(abs($value - $answer) <= $tolerance)} {
            lappend result [format "%s = %.6g, not %.6g +- %.3g" $name $value $answer $tolerance]
        }
    }
    return $result
}

test post-1 {figures of a written log} -body {
    lassign [post post_1 [synthetic_log]] status values output
    set need [expr {14.0 / 2.13 + 1.0}]
    list $status [misses $values [list \
        zero_code              [crossing 46]                          1e-3 \
        step_zero_lsb          [expr {[hyper 47] - [hyper 46]}]       1e-4 \
        step_max_lsb           [expr {[hyper 41] - [hyper 40]}]       1e-4 \
        lsb_mv                 2.13                                   1e-4 \
        reach_need_lsb         $need                                  1e-3 \
        reach_low_lsb          [expr {-[hyper 0]}]                    1e-3 \
        reach_high_lsb         [hyper 127]                            1e-3 \
        reach_low_margin_lsb   [expr {-[hyper 0] - $need}]            2e-3 \
        reach_high_margin_lsb  [expr {[hyper 127] - $need}]           2e-3 \
        drift_trial_lsb        0.004                                  1e-5 \
        drift_trial_signed_lsb 0.004                                  1e-5 \
        drift_conversion_lsb   0.012                                  1e-5 \
        drift_conversion_signed_lsb -0.012                            1e-5 \
        swing_residue_lsb      0.007                                  1e-5 \
        free_max_v             1.04                                   1e-4 \
        free_min_v             0.16                                   1e-4 \
        lower_max_v            1.02                                   1e-4 \
        lower_min_v            0.18                                   1e-4]] \
        [regexp {free_max_at: free_max_n3_1} $output] [regexp {free_min_at: free_min_p5_1} $output] \
        [regexp {drift_trial_at: drift_fifth_127} $output] [regexp {drift_conversion_at: drift_tenth_50} $output]
} -result {0 {} 1 1 1 1}

test post-missing-code {a missing code fails the post script} -body {
    set text [regsub -line {^d_code_55 = .*$} [synthetic_log] ""]
    lassign [post post_missing [string map {"\n\n" "\n"} $text]] status values output
    list $status [string match "*d_code_55*" $output]
} -result {1 1}

test post-garbled {a garbled free plate fails the post script} -body {
    set text [regsub -line {^free_min_p2_50 = .*$} [synthetic_log] "free_min_p2_50 = nan"]
    lassign [post post_garbled $text] status values output
    list $status [string match "*free_min_p2_50*not a number*" $output]
} -result {1 1}

test post-no-log {a run with no log fails the post script} -body {
    lassign [post post_no_log ""] status values output
    list $status [string match "*cannot read*" $output]
} -result {1 1}

# ----------------------------------------------------------------------------
# Deck on ideal stand-ins
# ----------------------------------------------------------------------------

# Title line of the bench, the kit's typical section, the stand-in cells,
# then the rest of the bench with its includes made absolute
proc deck {cells} {
    global root cases env
    if {![info exists env(PDK_ROOT)]} {
        error "trim.test: PDK_ROOT is not set"
    }
    set lines [split [slurp [file join $root bench trim.sp]] \n]
    set text "[lindex $lines 0]\n"
    append text ".lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt\n"
    append text ".param vdd=1.8 vref=1.2 vcm=0.6\n.temp 27\n"
    foreach cell $cells {
        append text [slurp [file join $cases $cell]]
    }
    set body [join [lrange $lines 1 end] \n]
    regsub -all -line {^(\.include\s+)\.\./} $body "\\1[string map {\\ \\\\ & \\&} $root]/" body
    append text $body
    return $text
}

# ngspice exits 0 after failed measures, so a run is judged by the post
# script. A simulator that could not start or ran out of time is an error.
proc simulate {name cells} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    write [file join $folder .spiceinit] "set num_threads=1\n"
    write [file join $folder run.sp] [deck $cells]
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec -ignorestderr timeout 900 ngspice -b run.sp 2>@1} output options]
    } finally {
        cd $here
    }
    write [file join $folder run.log] $output
    if {$status} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] ne "CHILDSTATUS" || [lindex $error 2] >= 124} {
            error "trim.test: ngspice did not finish in $folder"
        }
    }
    return $folder
}

proc run_post {folder} {
    global root
    set status [catch {exec env SIGNOFF_DIR=$folder [info nameofexecutable] [file join $root bench trim_post.tcl] 2>@1} output]
    write [file join $folder post.log] $output
    list $status [trim::read_log [file join $folder post.log]] $output
}

# Wire loads of the product file, which the deck includes through sar_core
proc wire {node} {
    global root
    set text [slurp [file join $root spice wires_estimated.spice]]
    set total 0.0
    foreach {- value} [regexp -all -inline -line "^c\\w+\\s+$node\\s+vss\\s+(\[0-9.\]+)f\\s*\$" $text] {
        set total [expr {$total + $value}]
    }
    return $total
}

# Stand-in values in fF: kit unit at typical, 61 fF bridge, 40 fF and 70 fF
# of array parasitics, 9 fF sampler, 25 fF comparator inputs, 12.5 fF cells
set unit   [expr {2.0 * 4.15 * 4.15}]
set bridge 61.0
set cell   12.5
set leak   400e6
set cx     [expr {15 * $unit + 40.0 + 9.0 + 25.0 + [wire xp]}]
set cy     [expr {32 * $unit + 70.0 + [wire yp]}]
set rest   [expr {$cy + $bridge * $cx / ($bridge + $cx)}]

# Bridge error of the ideal array at a code, with off cells absent
proc ideal {code} {
    global bridge cy cell
    expr {32.0 - 1024.0 * $bridge / ($bridge + $cy + $cell * $code)}
}

proc ideal_crossing {} {
    for {set code 40} {$code < 72} {incr code} {
        set a [ideal $code]
        set b [ideal [expr {$code + 1}]]
        if {$a <= 0 && $b > 0} {
            return [list [expr {$code - $a / ($b - $a)}] [expr {$b - $a}]]
        }
    }
    error "trim.test: the stand-ins hold no zero between codes 40 and 72"
}

# Differential top-plate step of the upper unit in mV, scaled to one LSB
proc ideal_lsb {code} {
    global unit bridge cx cy cell
    set load [expr {$cy + $cell * $code}]
    expr {1e3 * 2 * 0.6 * $unit / ($cx + $bridge * $load / ($bridge + $load)) / 32.0}
}

# Mean of exp(-t / tau) over a window after the move at 1000 ns
proc decay {tau from to} {
    expr {$tau * (exp(-$from / $tau) - exp(-$to / $tau)) / ($to - $from)}
}

set stand_ins {array_bridged.spice array_ideal.spice sample_ideal.spice comparator_load.spice switch_slice.spice switch_instant.spice}

test deck-ideal {ideal tied bank gives the bridge error, reach and swing of its capacitors} -body {
    set folder [simulate trim_tied [concat $stand_ins trim_tied.spice]]
    lassign [run_post $folder] status values output
    lassign [ideal_crossing] zero step
    set lsb [ideal_lsb 127]
    set need [expr {14.0 / $lsb + 1.0}]
    set swing [expr {0.6 * 32 * $unit / ($rest + $cell)}]
    list $status [misses $values [list \
        zero_code              $zero                                1e-3 \
        step_zero_lsb          $step                                1e-3 \
        step_max_lsb           [expr {[ideal 41] - [ideal 40]}]     1e-3 \
        step_deviation         0.0                                  0.01 \
        lsb_mv                 $lsb                                 2e-3 \
        reach_low_lsb          [expr {-[ideal 0]}]                  5e-3 \
        reach_high_lsb         [ideal 127]                          5e-3 \
        reach_low_margin_lsb   [expr {-[ideal 0] - $need}]          1e-2 \
        drift_trial_lsb        0.0                                  1e-3 \
        drift_conversion_lsb   0.0                                  1e-3 \
        swing_residue_lsb      0.0                                  1e-3 \
        lower_max_v            [expr {0.6 + $swing}]                1e-3 \
        lower_min_v            [expr {0.6 - $swing}]                1e-3 \
        free_max_v             [expr {0.6 + $swing}]                1e-3 \
        free_min_v             [expr {0.6 - $swing}]                1e-3]]
} -result {0 {}}

# At code 1 every cell but one is off and relaxes with one time constant,
# from the bridge error of code 1 towards that of code 127, and at code 50
# the 77 off cells do the same. The exponential is first order, so it is
# held to 1 % of the span.
proc leaking {code from to} {
    global rest cell leak
    set held [expr {$rest + $cell * $code}]
    set tau [expr {1e9 * $leak * $cell * 1e-15 * $held / ((127 - $code) * $cell + $held)}]
    expr {[ideal 127] - ([ideal 127] - [ideal $code]) * [decay $tau $from $to]}
}

proc leak_drift {code from to} {
    expr {[leaking $code $from $to] - [leaking $code 130 180]}
}

test deck-leaky {leaking free plates drift towards code 127 by one exponential} -body {
    set folder [simulate trim_leaky [concat $stand_ins trim_leaky.spice]]
    lassign [run_post $folder] status values output
    set values [dict merge [trim::read_log [file join $folder run.log]] $values]
    list $status [misses $values [list \
        d_code_1                     [leaking 1 130 180]          0.1 \
        drift_fifth_1                [leak_drift 1 630 680]       0.1 \
        drift_tenth_1                [leak_drift 1 1255 1305]     0.1 \
        drift_tenth_50               [leak_drift 50 1255 1305]    0.1 \
        drift_trial_signed_lsb       [leak_drift 1 630 680]       0.1 \
        drift_conversion_signed_lsb  [leak_drift 50 1255 1305]    0.1 \
        drift_tenth_127              0.0                          1e-3]]
} -result {0 {}}

test deck-no-bank {a run without the trim bank fails the post script} -body {
    set folder [simulate trim_missing $stand_ins]
    lassign [run_post $folder] status values output
    list [string match "*sar_trim*" [slurp [file join $folder run.log]]] $status
} -result {1 1}

# ----------------------------------------------------------------------------
# Clean-up
# ----------------------------------------------------------------------------

if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $scratch
} else {
    puts "trim.test: runs kept in $scratch"
}

cleanupTests
