# ============================================================================
# model.test  known-answer tests of the model's measurements
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas fit.tcl]
source [file join $root meas linearity.tcl]
source [file join $root meas sinefit.tcl]
source [file join $root model params.tcl]
source [file join $root model run.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] odisar-model-[pid]]
file mkdir $scratch

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# ----------------------------------------------------------------------------
# Synthetic converters
# ----------------------------------------------------------------------------

# Ramp of an ideal quantiser with transitions at (k - 512) lsb, from -1.03
# to +1.03 of full scale, 'per' conversions a code. widths maps a code to its
# width in LSB, the next code giving up the difference.
proc ramp {per {widths {}} {lsb 0.002} {offset 0.0}} {
    set edges {}
    set position -511.0
    for {set code 1} {$code <= 1023} {incr code} {
        lappend edges [expr {$position * $lsb + $offset}]
        set width 1.0
        if {[dict exists $widths $code]} {
            set width [dict get $widths $code]
        }
        if {[dict exists $widths [expr {$code - 1}]]} {
            set width [expr {2.0 - [dict get $widths [expr {$code - 1}]]}]
        }
        set position [expr {$position + $width}]
    }
    set count [expr {int($per * 1024 * 1.03)}]
    set from [expr {-1.03 * 512 * $lsb}]
    set step [expr {2.0 * 1.03 * 512 * $lsb / $count}]
    set codes {}
    set inputs {}
    set code 0
    for {set n 0} {$n < $count} {incr n} {
        set input [expr {$from + ($n + 0.5) * $step}]
        while {$code < 1023 && $input >= [lindex $edges $code]} {
            incr code
        }
        lappend codes $code
        lappend inputs $input
    }
    return [list $codes $inputs]
}

# ----------------------------------------------------------------------------
# Ramp DNL and INL
# ----------------------------------------------------------------------------

test linearity-ideal {an ideal quantiser has no DNL, INL or missing code} -body {
    lassign [ramp 32] codes inputs
    set result [linearity::ramp $codes]
    list [near [dict get $result dnl_lsb] 0 0.04] [near [dict get $result inl_lsb] 0 0.04] \
        [dict get $result missing] [near [dict get $result hits_mean] 32.0 0.05]
} -result {1 1 0 1}

# Code 300 is 1.5 LSB wide and 301 0.5 LSB: DNL +0.5 then -0.5, INL +0.5 at
# the transition into code 301
test linearity-pattern {a wide then narrow code gives +0.5 and -0.5} -body {
    lassign [ramp 32 {300 1.5}] codes inputs
    set result [linearity::ramp $codes]
    list [near [dict get $result dnl_lsb] 0.5 0.04] [dict get $result dnl_code] \
        [near [lindex [dict get $result dnl] 299] 0.5 0.04] \
        [near [lindex [dict get $result dnl] 300] -0.5 0.04] \
        [near [dict get $result inl_signed] 0.5 0.04] [dict get $result inl_code]
} -result {1 300 1 1 1 301}

# Unequal DNL in both orders: +0.6 at 200 and +0.4 at 699, then +0.4 at 200
# and +0.6 at 699 (each wide code's neighbour is as much narrow)
test linearity-worst-first {the larger error comes first} -body {
    lassign [ramp 32 {200 1.6 699 1.4}] codes inputs
    set result [linearity::ramp $codes]
    list [near [dict get $result dnl_signed] 0.6 0.04] [dict get $result dnl_code]
} -result {1 200}

test linearity-worst-second {the larger error comes second} -body {
    lassign [ramp 32 {200 1.4 699 1.6}] codes inputs
    set result [linearity::ramp $codes]
    list [near [dict get $result dnl_signed] 0.6 0.04] [dict get $result dnl_code]
} -result {1 699}

test linearity-missing {a code of no width is missing, DNL -1} -body {
    lassign [ramp 32 {400 2.0}] codes inputs
    set result [linearity::ramp $codes]
    list [dict get $result missing] [near [dict get $result dnl_lsb] 1.0 0.04]
} -result {1 1}

test linearity-empty {no codes fail} -body {
    linearity::ramp {}
} -returnCodes error -match glob -result {*no codes*}

test linearity-garbled {a code that is not a number fails} -body {
    linearity::ramp {0 1 2 x 1023}
} -returnCodes error -match glob -result {*not a code*}

test linearity-range {a code above 1023 fails} -body {
    linearity::ramp {0 1 2 1024}
} -returnCodes error -match glob -result {*not a code*}

test linearity-short {a ramp that misses an end fails} -body {
    linearity::ramp [lrepeat 100 500]
} -returnCodes error -match glob -result {*both end codes*}

# ----------------------------------------------------------------------------
# Gain and offset
# ----------------------------------------------------------------------------

# 2 mV LSB against the 2.34375 mV of 1.2 V: gain error +17.19 %; a 3 mV
# offset is 1.5 LSB
test endpoints-gain {LSB, full scale, gain error and offset of a known ramp} -body {
    lassign [ramp 8 {} 0.002 0.003] codes inputs
    set result [linearity::endpoints $inputs $codes 1.2]
    list [near [dict get $result lsb_v] 0.002 2e-5] [near [dict get $result fullscale_v] 1.024 0.01] \
        [near [dict get $result gain_error_pct] 17.19 0.5] [near [dict get $result offset_lsb] 1.5 0.1]
} -result {1 1 1 1}

test endpoints-sign {a negative offset keeps its sign} -body {
    lassign [ramp 8 {} 0.002 -0.003] codes inputs
    near [dict get [linearity::endpoints $inputs $codes 1.2] offset_lsb] -1.5 0.1
} -result 1

test endpoints-falling {a falling ramp fails} -body {
    lassign [ramp 8] codes inputs
    linearity::endpoints [lreverse $inputs] $codes 1.2
} -returnCodes error -match glob -result {*fall*}

test endpoints-lengths {unequal inputs and codes fail} -body {
    linearity::endpoints {0.1 0.2} {1} 1.2
} -returnCodes error -match glob -result {*against*}

# ----------------------------------------------------------------------------
# Sine fit
# ----------------------------------------------------------------------------

proc record {amplitude harmonic {count 4096} {cycles 1967} {offset 512.0}} {
    set samples {}
    set w [expr {2.0 * acos(-1) * $cycles / $count}]
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [expr {$offset + $amplitude * sin($w * $n + 0.3)
            + $harmonic * sin(3.0 * $w * $n + 1.1)}]
    }
    return $samples
}

# A 300 LSB sine and a third harmonic of 3 LSB: 40 dB exactly
test sinefit-harmonic {a known harmonic gives 40 dB} -body {
    set result [sinefit::fit [record 300.0 3.0] 1967]
    list [near [dict get $result sndr_db] 40.0 0.01] [near [dict get $result amplitude] 300.0 0.01] \
        [near [dict get $result offset] 512.0 0.01]
} -result {1 1 1}

# A harmonic of 30 LSB gives 20 dB, a factor of ten below
test sinefit-larger {a ten times larger harmonic gives 20 dB} -body {
    near [dict get [sinefit::fit [record 300.0 30.0] 1967] sndr_db] 20.0 0.01
} -result 1

# Rounding a full-scale-less-1-dB sine of 10 bits gives about 6.02 * 10 +
# 1.76 - 1 = 60.96 dB
test sinefit-quantised {a rounded 10-bit sine at -1 dBFS gives about 61 dB} -body {
    set samples [lmap value [record [expr {512 * pow(10, -1 / 20.0)}] 0.0 4096 1967 511.5] {
        expr {round($value - 0.5)}
    }]
    near [dict get [sinefit::fit $samples 1967] sndr_db] 60.96 0.3
} -result 1

test sinefit-wrong-frequency {a fit at the wrong bin finds no sine} -body {
    expr {[dict get [sinefit::fit [record 300.0 3.0] 1000] sndr_db] < 0}
} -result 1

test sinefit-garbled {a sample that is not a number fails} -body {
    sinefit::fit [lreplace [record 300.0 3.0] 10 10 nan-ish] 1967
} -returnCodes error -match glob -result {*not a number*}

test sinefit-empty {no samples fail} -body {
    sinefit::fit {} 1967
} -returnCodes error -match glob -result {*too few*}

# ----------------------------------------------------------------------------
# Sampling fit
# ----------------------------------------------------------------------------

# Holds of a pin error 1 mV + 2 mV/V x - (0.5 ns + 0.2 ns/V x) s and a droop
# of 0.1 mV - 0.2 mV/V (xp - xn)
proc holds {} {
    set result {}
    for {set k 1} {$k <= 12} {incr k} {
        set phase [expr {0.48 * $k * 2 * acos(-1)}]
        set xp [expr {0.6 + 0.485 * sin($phase)}]
        set xn [expr {1.2 - $xp}]
        set sp [expr {0.485 * 1.508 * cos($phase)}]
        set sn [expr {-$sp}]
        set ep [expr {1e-3 + 2e-3 * $xp - (0.5e-3 + 0.2e-3 * $xp) * $sp}]
        set en [expr {1e-3 + 2e-3 * $xn - (0.5e-3 + 0.2e-3 * $xn) * $sn}]
        set droop [expr {1e-4 - 2e-4 * ($xp - $xn)}]
        lappend result [list $k $xp $sp $ep $xn $sn $en $droop]
    }
    return $result
}

test sampling-fit {pedestal, lag and droop come back} -body {
    set result [params::sampling_fit [holds]]
    lassign [dict get $result pedestal] p0 p1 p2
    lassign [dict get $result lag] l0 l1 l2
    lassign [dict get $result droop] d0 d1
    list [near $p0 1e-3 1e-7] [near $p1 2e-3 1e-7] [near $p2 0 1e-7] \
        [near $l0 0.5e-3 1e-7] [near $l1 0.2e-3 1e-7] [near $l2 0 1e-7] \
        [near $d0 1e-4 1e-9] [near $d1 -2e-4 1e-9]
} -result {1 1 1 1 1 1 1 1}

# The same lag with the slope's sign swapped on the pins must flip l0
test sampling-fit-sign {a lead instead of a lag comes back negative} -body {
    set swapped [lmap hold [holds] {
        lassign $hold k xp sp ep xn sn en droop
        set ep [expr {1e-3 + 2e-3 * $xp + (0.5e-3 + 0.2e-3 * $xp) * $sp}]
        set en [expr {1e-3 + 2e-3 * $xn + (0.5e-3 + 0.2e-3 * $xn) * $sn}]
        list $k $xp $sp $ep $xn $sn $en $droop
    }]
    near [lindex [dict get [params::sampling_fit $swapped] lag] 0] -0.5e-3 1e-7
} -result 1

test sampling-fit-garbled {a garbled hold fails} -body {
    params::sampling_fit [lreplace [holds] 3 3 {4 0.6 x 0 0.6 0 0 0}]
} -returnCodes error -match glob -result {*not a number*}

test sampling-fit-short {too few holds fail} -body {
    params::sampling_fit [lrange [holds] 0 0]
} -returnCodes error -match glob -result {*points*}

test mean-sigma {mean and sample sigma of a known set} -body {
    lassign [fit::mean_sigma {1.0 2.0 3.0 4.0}] mean sigma
    list [near $mean 2.5 1e-12] [near $sigma 1.2909944 1e-6]
} -result {1 1}

# ----------------------------------------------------------------------------
# Model records
# ----------------------------------------------------------------------------

proc write_record {name text} {
    global scratch
    set path [file join $scratch $name]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

set good "trial 0 64 -1.5e-03\ntrial 1 32 2.0e-03\ncalibration 44 52 48 0 1\noffset -1.0e-03\nbridge_error -0.152\nmsb_step 0.52\ncode 12 -1.0\ncode 13 -0.99\nend 2\n"

test record-good {a whole record is read} -body {
    set result [modelrun::read [write_record good.txt $good]]
    list [dict get $result calibration] [dict get $result codes] [dict get $result bridge_error] \
        [dict get $result trials]
} -result {{44 52 48 0} {12 13} -0.152 {{0 64 -1.5e-03} {1 32 2.0e-03}}}

test record-residues {residue lines are read in order} -body {
    set text [string map {"code 12" "residue 1.5e-03\nresidue -2.5e-04\ncode 12"} $good]
    dict get [modelrun::read [write_record residues.txt $text]] residues
} -result {1.5e-03 -2.5e-04}

test record-bad-residue {a garbled residue line fails} -body {
    modelrun::read [write_record residue.txt [string map {"code 12" "residue 1.5e-03x\ncode 12"} $good]]
} -returnCodes error -match glob -result {*bad residue line*}

test record-bad-trial {a garbled trial line fails} -body {
    modelrun::read [write_record trial.txt [string map {"trial 1 32" "trial 1 x32"} $good]]
} -returnCodes error -match glob -result {*bad trial line*}

test record-short {a record cut short fails} -body {
    modelrun::read [write_record short.txt [string map {"end 2" "end 3"} $good]]
} -returnCodes error -match glob -result {*ends early*}

test record-no-end {a record with no end line fails} -body {
    modelrun::read [write_record noend.txt [string map {"end 2\n" ""} $good]]
} -returnCodes error -match glob -result {*ends early*}

test record-garbled {a garbled code line fails} -body {
    modelrun::read [write_record garbled.txt [string map {"code 13" "code x13"} $good]]
} -returnCodes error -match glob -result {*bad code line*}

test record-not-done {a calibration that did not finish fails} -body {
    modelrun::read [write_record undone.txt [string map {"48 0 1" "48 0 0"} $good]]
} -returnCodes error -match glob -result {*cal_done*}

test record-missing {a missing record fails} -body {
    modelrun::read [file join $scratch nothing.txt]
} -returnCodes error -match glob -result {*no record*}

cleanupTests
file delete -force $scratch
