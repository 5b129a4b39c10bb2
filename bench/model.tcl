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
source [file join $root meas weights.tcl]
source [file join $root bench corner.tcl]

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

set cells       {sar_sample sar_array sar_trim sar_switch sar_comp}
set draws       {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20}
set coefficient 0.47
set older       2.8
set offset_seeds {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20}
set corner_name ""

foreach {option value} $argv {
    switch -- $option {
        -corner {set corner_name $value}
        -seed   {set draws [list $value]}
        default {error "model: unknown option $option"}
    }
}

lassign [corner::setup $root model model $corner_name $cells] vdd header netlist folder

# ----------------------------------------------------------------------------
# Parameters from transistor runs at this corner
# ----------------------------------------------------------------------------

set caps     [params::capacitors $netlist]
set nodes    [params::nodes $folder $header $netlist $vdd $caps]
set sampling [params::sampling $folder $header $netlist $vdd $nodes]
set offsets  [params::offset $folder $header $netlist $vdd $offset_seeds]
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

# Full scale of the model's parameters beside the transistors' of the node
# run, at trim codes 0 and 127; the larger difference is the figure
source [file join $root meas agreement.tcl]
set fullscales [params::fullscales $parameters $nodes]
set fullscale_error 0.0
foreach code {0 127} transistor [dict get $fullscales transistor_v] model [dict get $fullscales model_v] {
    puts [format "fullscale_code${code}_transistor_v = %.6f" $transistor]
    puts [format "fullscale_code${code}_model_v = %.6f" $model]
    set difference [agreement::fullscale $transistor $model]
    puts [format "fullscale_code${code}_difference_pct = %+.4f" $difference]
    set fullscale_error [expr {max($fullscale_error, abs($difference))}]
}
puts [format "fullscale_error_pct = %.4f" $fullscale_error]

# ----------------------------------------------------------------------------
# Upper weights, X and Y floating
# ----------------------------------------------------------------------------

# Each bit against bit 6 at the calibrated lower node, and the systematic
# width error of the code below each multiple of 64 that they give
set errors [weights::errors [weights::read $parameters]]
foreach bit {9 8 7} {
    puts [format "weight_error_bit${bit}_lsb = %.4f" [dict get $errors $bit]]
}
set transitions [weights::transitions $errors]
dict for {code value} $transitions {
    puts [format "transition_${code}_lsb = %.4f" $value]
}
puts [format "transition_lsb = %.4f" [expr {abs([weights::worst $transitions])}]]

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

# A ramp that never reaches an end code leaves no DNL, so that draw prints
# none and the worst is not printed either. Its sine then takes the full
# scale of the model's own MSB step. Any other failure stops the bench.
proc ramp_figures {record} {
    if {[catch {
        set ramp [linearity::ramp [dict get $record codes]]
        set ends [linearity::endpoints [dict get $record inputs] [dict get $record codes] 1.2]
    } message]} {
        if {[string match "*does not reach both end codes*" $message]
            || [string match "*does not cross both end transitions*" $message]} {
            return {}
        }
        error $message
    }
    return [list $ramp $ends]
}

set worst [dict create dnl_cal 0.0 inl_cal 0.0 dnl_uncal 0.0 dnl_older 0.0]
set incomplete [dict create dnl_cal 0 dnl_uncal 0 dnl_older 0]
set sndr    ""
set residue 0.0
foreach seed $draws {
    set common [list +seed=$seed +coefficient=$coefficient]
    set prefix draw$seed
    if {[llength $draws] == 1} {
        set prefix draw
    }

    # calibrated ramp, trim held at its power-up code, older coefficient
    set cal [modelrun::run $folder cal_$seed $parameters [concat +run=ramp $common]]
    set uncal [modelrun::run $folder uncal_$seed $parameters [concat +run=ramp +calibrate=0 $common]]
    set older_run [modelrun::run $folder older_$seed $parameters \
        [list +run=ramp +seed=$seed +coefficient=$older]]
    lassign [dict get $cal calibration] t1 t2 trim clip
    puts [format "${prefix}_offset_mv = %.3f" [expr {[dict get $cal offset] * 1e3}]]
    puts "${prefix}_t1 = $t1"
    puts "${prefix}_t2 = $t2"
    puts "${prefix}_trim = $trim"
    puts "${prefix}_clip = $clip"
    puts [format "${prefix}_residue_lsb = %.4f" [dict get $cal bridge_error]]
    set residue [expr {max($residue, abs([dict get $cal bridge_error]))}]

    set fullscale [expr {2.0 * [dict get $cal msb_step]}]
    foreach {name record suffix} [list dnl_cal $cal cal dnl_uncal $uncal uncal dnl_older $older_run older] {
        set figures [ramp_figures $record]
        if {[llength $figures] == 0} {
            puts "${prefix}_${suffix}_ramp_complete = 0"
            dict incr incomplete $name
            continue
        }
        lassign $figures ramp ends
        dict set worst $name [expr {max([dict get $worst $name], [dict get $ramp dnl_lsb])}]
        puts [format "${prefix}_${name}_lsb = %.4f" [dict get $ramp dnl_lsb]]
        if {$name eq "dnl_older"} {
            continue
        }
        puts [format "${prefix}_inl_${suffix}_lsb = %.4f" [dict get $ramp inl_lsb]]
        puts [format "${prefix}_gain_error_${suffix}_pct = %.3f" [dict get $ends gain_error_pct]]
        puts [format "${prefix}_offset_${suffix}_lsb = %.3f" [dict get $ends offset_lsb]]
        if {$name eq "dnl_cal"} {
            dict set worst inl_cal [expr {max([dict get $worst inl_cal], [dict get $ramp inl_lsb])}]
            puts [format "${prefix}_missing_codes = %d" [dict get $ramp missing]]
            set fullscale [dict get $ends fullscale_v]
        }
    }
    puts [format "${prefix}_fullscale_v = %.5f" $fullscale]

    # -1 dBFS sine, coherent, 1967 cycles in 4096 samples
    set amplitude [expr {$fullscale * pow(10, -1 / 20.0)}]
    set sine [modelrun::run $folder sine_$seed $parameters [concat +run=sine +amplitude=$amplitude $common]]
    set spectrum [sinefit::fit [dict get $sine codes] 1967]
    puts [format "${prefix}_sndr_db = %.3f" [dict get $spectrum sndr_db]]
    if {$sndr eq "" || [dict get $spectrum sndr_db] < $sndr} {
        set sndr [dict get $spectrum sndr_db]
    }
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

puts "draws = [llength $draws]"
foreach {name figure} {dnl_cal dnl_cal_lsb dnl_uncal dnl_uncal_lsb dnl_older dnl_cal_older_lsb} {
    if {[dict get $incomplete $name] == 0} {
        puts [format "$figure = %.4f" [dict get $worst $name]]
    } else {
        puts "${name}_incomplete_ramps = [dict get $incomplete $name]"
    }
}
if {[dict get $incomplete dnl_cal] == 0} {
    puts [format "inl_cal_lsb = %.4f" [dict get $worst inl_cal]]
}
puts [format "sndr_db = %.3f" $sndr]
puts [format "residue_lsb = %.4f" $residue]
puts [format "model_cpu_s = %.1f" $modelrun::cpu]
puts [format "spice_cpu_s = %.1f" $params::cpu]
puts [format "cpu_s = %.1f" [expr {$modelrun::cpu + $params::cpu}]]
