# ============================================================================
# trim_post.tcl  zero, reach, drift and free plates of the trim bench
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas trim.tcl]

# Codes and plates of bench/trim.sp
set centre {40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72}
set ends   {1 50 127}
set plates {p6 p5 p4 p3 p2 p1 p0 n6 n5 n4 n3 n2 n1 n0}

# Comparator offset sigma at its 3.5 mV budget. It must be raised to the
# 95 % upper bound of the measured sigma if that is larger. make offset-200
# puts that bound at 3.46 mV (1.1 times 3.15 mV over seeds 1 to 200).
set sigma_mv 3.5

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [lindex $argv 0]}]
set values [trim::read_log [file join $folder run.log]]

# ----------------------------------------------------------------------------
# Zero and steps
# ----------------------------------------------------------------------------

set table [trim::table $values [lsort -integer -unique [concat 0 $centre $ends]]]
lassign [trim::zero $table] zero step
lassign [trim::steps $table [lindex $centre 0] [lindex $centre end]] largest deviation worst_step
puts [format "zero_code = %.3f" $zero]
puts [format "step_zero_lsb = %.4f" $step]
puts [format "step_max_lsb = %.4f" $largest]
puts [format "step_deviation = %.4f" $deviation]
puts "step_deviation_at: code $worst_step to [expr {$worst_step + 1}]"

# ----------------------------------------------------------------------------
# Reach
# ----------------------------------------------------------------------------

set lsb_mv [tcl::mathfunc::min {*}[lmap code $ends {trim::value $values lsb_mv_$code}]]
set need [trim::need $sigma_mv $lsb_mv]
set low [expr {-[trim::value $values d_code_0]}]
set high [trim::value $values d_code_127]
puts [format "lsb_mv = %.4f" $lsb_mv]
puts [format "reach_need_lsb = %.3f" $need]
puts [format "reach_low_lsb = %.3f" $low]
puts [format "reach_high_lsb = %.3f" $high]
puts [format "reach_low_margin_lsb = %.3f" [expr {$low - $need}]]
puts [format "reach_high_margin_lsb = %.3f" [expr {$high - $need}]]

# ----------------------------------------------------------------------------
# Drift and swing
# ----------------------------------------------------------------------------

# A trial holds its move for five comparisons at any code, and a
# conversion runs ten at the calibrated code, near the zero
lassign [trim::worst $values [lmap code $ends {string cat drift_fifth_ $code}]] name drift
puts [format "drift_trial_lsb = %.5f" [expr {abs($drift)}]]
puts [format "drift_trial_signed_lsb = %.5f" $drift]
puts "drift_trial_at: $name"

lassign [trim::worst $values {drift_tenth_50 drift_tenth_127}] name drift
puts [format "drift_conversion_lsb = %.5f" [expr {abs($drift)}]]
puts [format "drift_conversion_signed_lsb = %.5f" $drift]
puts "drift_conversion_at: $name"

set names {}
foreach code $ends {
    lappend names swing_up_$code swing_down_$code
}
lassign [trim::worst $values $names] name swing
puts [format "swing_residue_lsb = %.5f" [expr {abs($swing)}]]
puts "swing_residue_at: $name"

# ----------------------------------------------------------------------------
# Free plates and lower node
# ----------------------------------------------------------------------------

foreach {sense prefix} {max free_max min free_min} {
    set names {}
    foreach code $ends {
        foreach plate $plates {
            lappend names ${prefix}_${plate}_$code
        }
    }
    lassign [trim::extreme $values $names $sense] name level
    puts [format "%s_v = %.4f" $prefix $level]
    puts "${prefix}_at: $name"
}

foreach {sense prefix} {max lower_max min lower_min} {
    set names {}
    foreach code $ends {
        lappend names ${prefix}_p_$code ${prefix}_n_$code
    }
    lassign [trim::extreme $values $names $sense] name level
    puts [format "%s_v = %.4f" $prefix $level]
}
