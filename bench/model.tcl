# ============================================================================
# model.tcl  real-number converter model over mismatch draws
# ============================================================================
# Under sign-off the header, cells and run folder come from SIGNOFF_*, and
# the model runs 20 fixed-seed draws. By hand (make model) it takes
# -corner NAME and -seed N, builds them from the kit and the netlists of
# make netlist and make extracted, and runs that one draw.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model params.tcl]
source [file join $root model run.tcl]
source [file join $root meas linearity.tcl]
source [file join $root meas sinefit.tcl]
source [file join $root bench corner.tcl]

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

set cells       {sar_sample sar_array sar_trim sar_switch sar_comp}
set draws       {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20}
set coefficient 0.47
set older       2.8
set offset_runs 20
set corner_name ""

foreach {option value} $argv {
    switch -- $option {
        -corner {set corner_name $value}
        -seed   {set draws [list $value]}
        default {error "model: unknown option $option"}
    }
}

if {[info exists env(SIGNOFF_HEADER)]} {
    set header  $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
    set folder  $env(SIGNOFF_DIR)
    set vdd     $env(SIGNOFF_VDD)
} else {
    if {$corner_name eq ""} {
        error "model: give -corner NAME outside sign-off"
    }
    set folder [file join $root build model $corner_name]
    file mkdir $folder
    set values [corner::read [file join $root signoff odisar.limits.toml] $corner_name]
    set vdd [dict get $values vdd]
    set header [file join $folder header.spice]
    set file [open $header w]
    puts $file [corner::header $values]
    close $file
    set netlist [file join $folder cells.spice]
    set file [open $netlist w]
    foreach cell $cells {
        if {$cell in {sar_array sar_trim}} {
            set path [file join $root build extracted $cell.spice]
        } else {
            set path [file join $root build xschem $cell.spice]
        }
        if {![file readable $path]} {
            error "model: $path is missing; run make netlist and make extracted"
        }
        set source [open $path]
        puts $file [read $source]
        close $source
    }
    close $file
}

# ----------------------------------------------------------------------------
# Parameters from transistor runs at this corner
# ----------------------------------------------------------------------------

set caps     [params::capacitors $netlist]
set nodes    [params::nodes $folder $header $netlist $vdd $caps]
set sampling [params::sampling $folder $header $netlist $vdd]
set offsets  [params::offset $folder $header $netlist $vdd $offset_runs]
set noise    [params::noise $folder $header $netlist]
set parameters [file join $folder model.params]
params::write $parameters $nodes $caps $sampling $offsets $noise
lassign [fit::mean_sigma $offsets] offset_mean offset_sigma

puts [format "unit_ff = %.4f" [dict get $nodes unit]]
foreach code {0 127} {
    puts [format "cx_code${code}_ff = %.3f" [dict get $nodes cx$code]]
    puts [format "cy_code${code}_ff = %.3f" [dict get $nodes cy$code]]
    puts [format "cb_code${code}_ff = %.3f" [dict get $nodes cb$code]]
}
puts [format "offset_sigma_mv = %.4f" [expr {$offset_sigma * 1e3}]]
puts [format "offset_mean_mv = %.4f" [expr {$offset_mean * 1e3}]]
puts [format "offset_worst_mv = %.4f" [expr {1e3 * [::tcl::mathfunc::max {*}[lmap value $offsets {expr {abs($value)}}]]}]]
puts [format "noise_uv = %.2f" [expr {$noise * 1e6}]]
puts [format "sample_pedestal_mv = %.4f" [expr {1e3 * [lindex [dict get $sampling pedestal] 0]}]]
puts [format "sample_lag_ns = %.4f" [expr {1e3 * [lindex [dict get $sampling lag] 0]}]]
puts [format "sample_fit_residual_mv = %.4f" [expr {1e3 * [dict get $sampling residual]}]]
puts [format "droop_mv = %.4f" [expr {1e3 * [lindex [dict get $sampling droop] 0]}]]

# ----------------------------------------------------------------------------
# Calibration at plus and minus 4 sigma of offset
# ----------------------------------------------------------------------------

# Nominal capacitors with noise, so that the residue is the calibration's own
set residue_worst 0.0
foreach sign {+1 -1} name {plus minus} {
    set forced [expr {$offset_mean + $sign * 4.0 * $offset_sigma}]
    set result [modelrun::run $folder forced_$name $parameters \
        [list +run=calibration +seed=1 +coefficient=0 +offset=$forced]]
    lassign [dict get $result calibration] t1 t2 trim clip
    set residue [dict get $result bridge_error]
    set residue_worst [expr {max($residue_worst, abs($residue))}]
    puts [format "forced_${name}_offset_mv = %.3f" [expr {$forced * 1e3}]]
    puts "forced_${name}_t1 = $t1"
    puts "forced_${name}_t2 = $t2"
    puts "forced_${name}_trim = $trim"
    puts "forced_${name}_clip = $clip"
    puts [format "forced_${name}_residue_lsb = %.4f" $residue]
}
puts [format "forced_residue_lsb = %.4f" $residue_worst]

# ----------------------------------------------------------------------------
# Draws
# ----------------------------------------------------------------------------

set dnl_cal   0.0
set dnl_uncal 0.0
set dnl_older 0.0
set inl_cal   0.0
set sndr      ""
set residue   0.0
foreach seed $draws {
    set common [list +seed=$seed +coefficient=$coefficient]

    # calibrated ramp, and the full scale that the sine is taken from
    set cal [modelrun::run $folder cal_$seed $parameters [concat +run=ramp $common]]
    set ramp [linearity::ramp [dict get $cal codes]]
    set ends [linearity::endpoints [dict get $cal inputs] [dict get $cal codes] 1.2]
    lassign [dict get $cal calibration] t1 t2 trim clip

    # trim held at its power-up code
    set uncal [modelrun::run $folder uncal_$seed $parameters [concat +run=ramp +calibrate=0 $common]]
    set ramp_uncal [linearity::ramp [dict get $uncal codes]]
    set ends_uncal [linearity::endpoints [dict get $uncal inputs] [dict get $uncal codes] 1.2]

    # -1 dBFS sine, coherent, 1967 cycles in 4096 samples
    set amplitude [expr {[dict get $ends fullscale_v] * pow(10, -1 / 20.0)}]
    set sine [modelrun::run $folder sine_$seed $parameters [concat +run=sine +amplitude=$amplitude $common]]
    set spectrum [sinefit::fit [dict get $sine codes] 1967]

    # the older MIM coefficient, as a sensitivity
    set older_run [modelrun::run $folder older_$seed $parameters \
        [list +run=ramp +seed=$seed +coefficient=$older]]
    set ramp_older [linearity::ramp [dict get $older_run codes]]

    set prefix draw$seed
    if {[llength $draws] == 1} {
        set prefix draw
    }
    puts [format "${prefix}_offset_mv = %.3f" [expr {[dict get $cal offset] * 1e3}]]
    puts "${prefix}_t1 = $t1"
    puts "${prefix}_t2 = $t2"
    puts "${prefix}_trim = $trim"
    puts "${prefix}_clip = $clip"
    puts [format "${prefix}_residue_lsb = %.4f" [dict get $cal bridge_error]]
    puts [format "${prefix}_dnl_cal_lsb = %.4f" [dict get $ramp dnl_lsb]]
    puts [format "${prefix}_inl_cal_lsb = %.4f" [dict get $ramp inl_lsb]]
    puts [format "${prefix}_dnl_uncal_lsb = %.4f" [dict get $ramp_uncal dnl_lsb]]
    puts [format "${prefix}_inl_uncal_lsb = %.4f" [dict get $ramp_uncal inl_lsb]]
    puts [format "${prefix}_missing_codes = %d" [dict get $ramp missing]]
    puts [format "${prefix}_sndr_db = %.3f" [dict get $spectrum sndr_db]]
    puts [format "${prefix}_gain_error_uncal_pct = %.3f" [dict get $ends_uncal gain_error_pct]]
    puts [format "${prefix}_gain_error_cal_pct = %.3f" [dict get $ends gain_error_pct]]
    puts [format "${prefix}_offset_uncal_lsb = %.3f" [dict get $ends_uncal offset_lsb]]
    puts [format "${prefix}_offset_cal_lsb = %.3f" [dict get $ends offset_lsb]]
    puts [format "${prefix}_fullscale_v = %.5f" [dict get $ends fullscale_v]]
    puts [format "${prefix}_dnl_cal_older_lsb = %.4f" [dict get $ramp_older dnl_lsb]]

    set dnl_cal   [expr {max($dnl_cal, [dict get $ramp dnl_lsb])}]
    set inl_cal   [expr {max($inl_cal, [dict get $ramp inl_lsb])}]
    set dnl_uncal [expr {max($dnl_uncal, [dict get $ramp_uncal dnl_lsb])}]
    set dnl_older [expr {max($dnl_older, [dict get $ramp_older dnl_lsb])}]
    set residue   [expr {max($residue, abs([dict get $cal bridge_error]))}]
    if {$sndr eq "" || [dict get $spectrum sndr_db] < $sndr} {
        set sndr [dict get $spectrum sndr_db]
    }
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

puts "draws = [llength $draws]"
puts [format "dnl_cal_lsb = %.4f" $dnl_cal]
puts [format "inl_cal_lsb = %.4f" $inl_cal]
puts [format "dnl_uncal_lsb = %.4f" $dnl_uncal]
puts [format "sndr_db = %.3f" $sndr]
puts [format "residue_lsb = %.4f" $residue]
puts [format "dnl_cal_older_lsb = %.4f" $dnl_older]
puts [format "model_cpu_s = %.1f" $modelrun::cpu]
puts [format "spice_cpu_s = %.1f" $params::cpu]
puts [format "cpu_s = %.1f" [expr {$modelrun::cpu + $params::cpu}]]
