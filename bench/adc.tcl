# ============================================================================
# adc.tcl  whole converter on transistors, calibration then six DC inputs
# ============================================================================
# Under sign-off the header, cells and run folder come from SIGNOFF_*. Run by
# hand (make tb) it takes -corner NAME and builds them from the kit and
# the netlists of make netlist and make extracted (sar_array and sar_trim
# from their layouts). -nocal 1 holds the trim at its power-up code,
# -controller takes another compiled controller (one with another power-up
# code, for example), and -seed N turns on the kit's mismatch with seed N.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas endpoint.tcl]
source [file join $root meas logvalues.tcl]
source [file join $root meas levels.tcl]
source [file join $root meas fullscale.tcl]
source [file join $root meas decisions.tcl]
source [file join $root meas agreement.tcl]
source [file join $root bench corner.tcl]
source [file join $root model params.tcl]
source [file join $root model run.tcl]

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

set cells    {sar_sample sar_array sar_trim sar_switch sar_comp}
set codes    {96 252 388 636 772 928}
set period   125e-9
set frame    [expr {16 * $period}]
set release  187.5e-9
set max_step 2n
set cal_en   1
set corner_name ""
set seed     0
set controller [file join $root build rtl sar_ctrl_cosim.vvp]

foreach {option value} $argv {
    switch -- $option {
        -corner {set corner_name $value}
        -nocal  {set cal_en [expr {!$value}]}
        -controller {set controller [file normalize $value]}
        -seed   {set seed $value}
        default {error "adc: unknown option $option"}
    }
}

set run $corner_name
if {!$cal_en} {
    append run _nocal
}
if {[file tail $controller] ne "sar_ctrl_cosim.vvp"} {
    append run _[file rootname [file tail $controller]]
}
if {$seed > 0} {
    append run _seed$seed
}
lassign [corner::setup $root adc tb $corner_name $cells $run $seed] vdd header netlist folder

# ngspice lowers the case of sim_args, so the controller is linked in here
if {![file readable $controller]} {
    error "adc: $controller is missing; run make rtl"
}
file delete [file join $folder controller.vvp]
file link -symbolic [file join $folder controller.vvp] $controller

# The Icarus shim of d_cosim cannot step back when ngspice rejects a time
# step after a digital event, and says so with an "Error: time reversal"
# line while the controller stays up to that step ahead. Steps back of up to
# 1 ns are counted and printed, because no controller input changes within
# 1 ns of another; a longer one fails the run.
set reversals 0
set reversal_most 0.0
set cpu_total 0.0

proc run_deck {folder name text} {
    global reversals reversal_most cpu_total
    set path [file join $folder $name.sp]
    set file [open $path w]
    puts $file $text
    close $file
    set log [file join $folder $name.log]
    set status [catch {exec -ignorestderr bash -c "cd '$folder' && TIMEFORMAT='%3U %3S' && { time ngspice -b $name.sp >$name.log 2>&1 ; } 2>$name.cpu"} message]
    set file [open $log]
    set text [read $file]
    close $file
    set kept {}
    foreach line [split $text "\n"] {
        if {[regexp {Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!} $line -> ahead back]} {
            set step [expr {$ahead - $back}]
            if {$step > 1e-9} {
                error "adc: the controller ran [expr {$step * 1e9}] ns ahead of ngspice in $path (see $log)"
            }
            incr reversals
            set reversal_most [expr {max($reversal_most, $step)}]
            regsub {Error: time reversal \([^)]*\) in Icarus Shim VPI!} $line "" line
        }
        lappend kept $line
    }
    set text [join $kept "\n"]
    set file [open [file join $folder $name.cpu]]
    set times [string trim [read $file]]
    close $file
    if {![regexp {^([0-9.]+) ([0-9.]+)$} $times -> user system]} {
        error "adc: no CPU time of ngspice for $path: '$times'"
    }
    set cpu_total [expr {$cpu_total + $user + $system}]
    # ngspice only warns when d_cosim and the controller differ in ports
    if {$status || [regexp -line {^\s*(Error|ERROR|.*simulation\(s\) aborted|.*Timestep too small|.*mismatched XSPICE/co-simulator).*$} $text line]} {
        set reason [expr {[info exists line] ? $line : $message}]
        error "adc: ngspice failed in $path: $reason (see $log)"
    }
    return $text
}

# Controls of sar_core driven from the bench, for the full-scale run
proc control_sources {vdd levels} {
    set lines {}
    foreach {name spec} $levels {
        lappend lines "v$name ${name}_src 0 $spec" "r$name ${name}_src $name 50"
    }
    return [join $lines "\n"]
}

set hi_names [join [lmap bit {9 8 7 6 5 4 3 2 1 0} {string cat dac_hi $bit}]]
set lo_names [join [lmap bit {9 8 7 6 5 4 3 2 1 0} {string cat dac_lo $bit}]]
set trim [join [lmap bit {6 5 4 3 2 1 0} {string cat trim $bit}]]
set dout [join [lmap bit {9 8 7 6 5 4 3 2 1 0} {string cat dout $bit}]]

set references "
vvdd     vdd      0    $vdd
vvref    vref_src 0    {vref}
rvref    vref_src vref 1k
vvcm     vcm_src  0    {vcm}
rvcm     vcm_src  vcm  1k
vclk     clk_src  0    pulse(0 $vdd 0 1n 1n 61.5n 125n)
rclk     clk_src  clk  50
"

# ----------------------------------------------------------------------------
# Full scale at this corner
# ----------------------------------------------------------------------------

# The full-scale deck runs at a relative tolerance of 1e-4, because at the
# default 1e-3 its outer residues moved 0.3 LSB against 1e-5, which would
# place the six inputs off their code centres. The conversions keep the
# default tolerance, since 1e-4 costs them about 16 % more CPU and moved
# two decisions at ff_1v98_125 under the kick; their DAC steps then come
# out about 0.05 % larger than at 1e-4. Both decks use KLU, which cut a
# run of the extracted core from 78.0 s to 65.1 s of CPU with equal
# measures.

# Three frames of 1.25 us on sar_core with the comparator in reset and the
# trim at its power-up code. The first tracks zero input and steps the MSB,
# which moves the differential top plate by 256 LSB. The next two track an
# input near each outer code and set the bottom plates for that code, and
# the residue left on the top plate places the code on the transfer line.
proc edges {events vdd} {
    set level 0
    foreach {time state} $events {
        if {$time <= 0} {
            set level $state
        }
    }
    set points "0 [expr {$level ? $vdd : 0}]"
    foreach {time state} $events {
        if {$time > 0 && $state != $level} {
            append points " [expr {$time - 0.5e-9}] [expr {$level ? $vdd : 0}] [expr {$time + 0.5e-9}] [expr {$state ? $vdd : 0}]"
            set level $state
        }
    }
    return "pwl($points)"
}

set msb_lsb_guess 2.1e-3
set segment 1250e-9
set outer [list [lindex $codes 0] [lindex $codes end]]
set events [dict create]
foreach name {sample reset_lower reset_top comp_en} {
    dict set events $name {0 0}
}
foreach bit {9 8 7 6 5 4 3 2 1 0} {
    dict set events dac_hi$bit {0 0}
    dict set events dac_lo$bit {0 0}
}
set p_points "0 {vcm}"
set n_points "0 {vcm}"
foreach index {0 1 2} {
    set begin [expr {$index * $segment}]
    dict lappend events sample $begin 1 [expr {$begin + 625e-9}] 0
    dict lappend events reset_lower $begin 1 [expr {$begin + 562.5e-9}] 0
    if {$index == 0} {
        set hi 0x200
        set lo 0
    } else {
        set code [lindex $outer [expr {$index - 1}]]
        lassign [fullscale::pattern $code] hi lo
        set input [endpoint::centre $code $msb_lsb_guess]
        set change [expr {$begin + 15e-9}]
        append p_points " [expr {$change - 10e-9}] [lindex $p_points end] $change [expr {0.6 + $input / 2}]"
        append n_points " [expr {$change - 10e-9}] [lindex $n_points end] $change [expr {0.6 - $input / 2}]"
        lappend guesses $code $input
    }
    foreach bit {9 8 7 6 5 4 3 2 1 0} {
        dict lappend events dac_hi$bit $begin 0 [expr {$begin + 750e-9}] [expr {($hi >> $bit) & 1}]
        dict lappend events dac_lo$bit $begin 0 [expr {$begin + 750e-9}] [expr {($lo >> $bit) & 1}]
    }
}
set levels {}
dict for {name list} $events {
    lappend levels $name [edges $list $vdd]
}
foreach bit {6 5 4 3 2 1 0} {
    lappend levels trim$bit [expr {(50 >> $bit) & 1 ? $vdd : 0}]
}
set measures {}
foreach index {0 1 2} {
    set begin [expr {$index * $segment}]
    lappend measures "meas tran before$index avg xd from=[expr {$begin + 700e-9}] to=[expr {$begin + 745e-9}]"
    lappend measures "meas tran after$index avg xd from=[expr {$begin + 1150e-9}] to=[expr {$begin + 1245e-9}]"
}
set text [run_deck $folder fullscale "odisar full scale from the MSB step and two outer residues
.include $header
.include $netlist
.include $root/spice/sar_core.spice
$references
vvinp vinp_src 0 pwl($p_points)
rvinp vinp_src vinp 1k
vvinn vinn_src 0 pwl($n_points)
rvinn vinn_src vinn 1k
[control_sources $vdd $levels]
xcore vdd 0 vinp vinn vref vcm clk comp_out sample reset_lower reset_top comp_en $hi_names $lo_names $trim sar_core
.control
set num_threads=1
set norefvalue
option klu
option reltol=1e-4
tran 0.2n [expr {3 * $segment}]
let xd = v(xcore.xp) - v(xcore.xn)
[join $measures "\n"]
.endc
.end"]
set values [logvalues::read $text {before0 after0 after1 after2}]
set step [expr {[dict get $values after0] - [dict get $values before0]}]
if {$step <= 0} {
    error "adc: the MSB step of the full-scale run is not positive ($step V)"
}
set lsb [expr {$step / 256.0}]
set line [fullscale::line \
    [list [lindex $guesses 0] [lindex $guesses 1] [dict get $values after1]] \
    [list [lindex $guesses 2] [lindex $guesses 3] [dict get $values after2]] $lsb]
set fullscale [expr {512.0 / [lindex $line 0]}]

# ----------------------------------------------------------------------------
# Calibration and conversions
# ----------------------------------------------------------------------------

# The controller leaves reset two rising edges after rst_n is released.
# Conversions then start after 14 trial frames and the arithmetic frame, or
# after one frame with the calibration off. Both runs place the first input
# on the same frame, 242 cycles after the first edge, and each input covers
# two whole frames and changes 60 ns before the first of them, while the
# sampling switch is open.
set first_edge  [expr {ceil($release / $period) * $period}]
set first_input [expr {$first_edge + 242 * $period}]
set inputs {}
set p_points "0 [expr {0.6 + [fullscale::centre [lindex $codes 0] $line] / 2}]"
set n_points "0 [expr {0.6 - [fullscale::centre [lindex $codes 0] $line] / 2}]"
set index 0
foreach code $codes {
    set start [expr {$first_input + 2 * $index * $frame}]
    set differential [fullscale::centre $code $line]
    set change [expr {$start - 60e-9}]
    append p_points " [expr {$change - 10e-9}] [lindex $p_points end] $change [expr {0.6 + $differential / 2}]"
    append n_points " [expr {$change - 10e-9}] [lindex $n_points end] $change [expr {0.6 - $differential / 2}]"
    lappend inputs $code $start
    incr index
}
set stop [expr {$first_input + 2 * [llength $codes] * $frame + 20e-9}]

# A 0.19 ns step across the regeneration took decisions of residues under
# 0.3 mV wrong. A source on a node of its own repeats breakpoints every
# clock period, every 0.1 ns over the first 4 ns of the evaluation,
# calibration included. Carried on at 0.25 ns up to 10 ns, where a 1 mV
# input resolves at ss_1v62_m40, they gave the same trim and decisions at
# that corner and at tt_1v80_27 for a quarter more CPU time.
set offsets {}
for {set point 0} {$point <= 40} {incr point} {
    lappend offsets [expr {$point * 0.1}]
}
set marks "0 0"
set level 0
foreach offset $offsets {
    set level [expr {1 - $level}]
    append marks [format " %.3fn %d" [expr {$period / 2 * 1e9 + $offset}] $level]
}
append marks [format " %.3fn %d" [expr {$period * 1e9}] $level]

# supply current over the last ten conversions
set current_from [expr {$first_input + 2 * $frame}]
set current_to   [expr {$current_from + 10 * $frame}]

# the converter's outputs, read in the middle of each valid cycle
set reads {}
set index 0
foreach {code start} $inputs {
    foreach conversion {0 1} {
        set at [expr {$start + ($conversion + 1) * $frame - $period / 2}]
        lappend reads "c${index}_$conversion" $at
    }
    incr index
}
set measures {}
foreach {name at} $reads {
    lappend measures "meas tran ${name}_valid find v(valid) at=$at"
    foreach bit {9 8 7 6 5 4 3 2 1 0} {
        lappend measures "meas tran ${name}_b$bit find v(dout$bit) at=$at"
    }
}
foreach bit {6 5 4 3 2 1 0} {
    lappend measures "meas tran trim_b$bit find v(trim$bit) at=[lindex $reads 1]"
}
lappend measures "meas tran clip find v(cal_clip) at=[lindex $reads 1]"
lappend measures "meas tran done find v(cal_done) at=[lindex $reads 1]"
lappend measures "meas tran ivdd avg i(vvdd) from=$current_from to=$current_to"
lappend measures "meas tran ivref avg i(vvref) from=$current_from to=$current_to"
lappend measures "meas tran ivcm avg i(vvcm) from=$current_from to=$current_to"

set text [run_deck $folder adc "odisar whole converter, calibration then six DC inputs
.include $header
.include $netlist
.include $root/spice/sar_core.spice
.include $root/spice/sar_adc.spice
.model sar_ctrl_model d_cosim (simulation=\"ivlng\" sim_args=\[\"./controller.vvp\"\] delay=0.3n)
$references
vvinp    vinp_src  0     pwl($p_points)
rvinp    vinp_src  vinp  1k
vvinn    vinn_src  0     pwl($n_points)
rvinn    vinn_src  vinn  1k
vrst     rst_src   0     pwl(0 0 [expr {$release - 0.5e-9}] 0 [expr {$release + 0.5e-9}] $vdd)
rrst     rst_src   rst_n 50
vcal     cal_src   0     [expr {$cal_en ? $vdd : 0}]
rcal     cal_src   cal_en 50
xadc     vdd 0 vinp vinn vref vcm clk rst_n cal_en $dout valid cal_done cal_clip $trim sar_adc
vmarks   marks     0     pwl($marks) r=0
rmarks   marks     0     1k
.control
set num_threads=1
set norefvalue
option klu
tran 0.5n $stop 0 $max_step
[join $measures "\n"]
wrdata [file join $folder decisions.txt] v(clk) v(xadc.comp_en) v(xadc.comp_out) v(xadc.xcore.xp) v(xadc.xcore.xn) v(xadc.xcore.xcomp.side_p) v(xadc.xcore.xcomp.side_n)
.endc
.end"]

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

set names {ivdd ivref ivcm clip done}
foreach {name at} $reads {
    lappend names ${name}_valid
    foreach bit {9 8 7 6 5 4 3 2 1 0} {
        lappend names ${name}_b$bit
    }
}
foreach bit {6 5 4 3 2 1 0} {
    lappend names trim_b$bit
}
set values [logvalues::read $text $names]

if {![levels::bit [dict get $values done] $vdd cal_done]} {
    error "adc: cal_done is low when the first input is converted"
}
set measured [dict create]
set index 0
foreach {code start} $inputs {
    foreach conversion {0 1} {
        set name c${index}_$conversion
        if {![levels::bit [dict get $values ${name}_valid] $vdd "valid of $name"]} {
            error "adc: valid is low at the read of $name, so the frame is not where the bench expects it"
        }
        set bits [lmap bit {9 8 7 6 5 4 3 2 1 0} {dict get $values ${name}_b$bit}]
        set value [levels::code $bits $vdd 10 "dout of $name"]
        dict lappend measured $code $value
        puts "code_${code}_$conversion = $value"
    }
    incr index
}
# decisions and kick of the twelve conversions
set frames {}
foreach {code start} $inputs {
    foreach conversion {0 1} {
        set begin [expr {$start + $conversion * $frame}]
        lappend frames [list $begin [expr {$begin + $frame}]]
    }
}
set judged [decisions::judge [decisions::read_table [file join $folder decisions.txt]] $frames $vdd 10]
foreach item [dict get $judged wrong] {
    lassign $item edge residue decision
    puts [format "wrong decision at %.1f ns: residue %+.3f mV, decided %s" [expr {$edge * 1e9}] $residue [expr {$decision ? "high" : "low"}]]
}

set trim_code [levels::code [lmap bit {6 5 4 3 2 1 0} {dict get $values trim_b$bit}] $vdd 7 trim]

set result [endpoint::inner_error $measured]
set gain_vref [expr {[dict get $result gain] * [lindex $line 0] * 2.0 * 1.2 / 1024.0}]
set ivdd  [expr {-[dict get $values ivdd] * 1e6}]
set ivref [expr {-[dict get $values ivref] * 1e6}]
set ivcm  [expr {-[dict get $values ivcm] * 1e6}]

puts "trim_code = $trim_code"
puts "cal_clip = [levels::bit [dict get $values clip] $vdd cal_clip]"
puts "cal_en = $cal_en"
puts [format "lsb_mv = %.5f" [expr {1e3 / [lindex $line 0]}]]
puts [format "msb_lsb_mv = %.5f" [expr {$lsb * 1e3}]]
puts [format "fullscale_v = %.5f" $fullscale]
puts [format "inner_error_lsb = %.4f" [dict get $result inner_error_lsb]]
puts "worst_code = [dict get $result worst_code]"
puts [format "gain_error_pct = %.3f" [expr {([dict get $result gain] - 1.0) * 100.0}]]
puts [format "gain_vs_vref_pct = %.3f" [expr {($gain_vref - 1.0) * 100.0}]]
puts [format "offset_lsb = %.3f" [dict get $result offset_lsb]]
puts [format "vdd_ua = %.4f" $ivdd]
puts [format "vref_ua = %.4f" $ivref]
puts [format "vcm_ua = %.4f" $ivcm]
puts [format "supply_ua = %.4f" [expr {$ivdd + $ivref + abs($ivcm)}]]
puts "evaluations = [dict get $judged evaluations]"
puts "wrong_decisions = [dict get $judged wrong_decisions]"
puts "kick_evaluations = [dict get $judged kick_count]"
puts [format "kick_median_mv = %.4f" [dict get $judged kick_median_mv]]
puts [format "kick_mv = %.4f" [dict get $judged kick_mv]]
puts "cosim_reversals = $reversals"

# ----------------------------------------------------------------------------
# Model on the same inputs
# ----------------------------------------------------------------------------

# Node totals and sampling error from their own runs at this corner, the
# capacitors of this netlist, nominal devices, no noise and no comparator
# offset, as in the transistor run. A run with mismatch has no nominal
# model to agree with, so it prints no agreement.
if {$seed == 0} {
    set model_folder [file join $folder model]
    file mkdir $model_folder
    set caps [params::capacitors $netlist]
    set nodes [params::nodes $model_folder $header $netlist $vdd $caps]
    set sampling [params::sampling $model_folder $header $netlist $vdd $nodes]
    set parameters [file join $model_folder model.params]
    params::write $parameters $nodes $caps $sampling {} 0.0
    set levels [join [lmap {code start} $inputs {fullscale::centre $code $line}] ,]
    set model [modelrun::run $model_folder levels $parameters \
        [list +run=levels +levels=$levels +seed=1 +coefficient=0 +noise=0 +residues=1]]
    set model_codes [dict get $model codes]
    if {[llength $model_codes] != 2 * [llength $codes]} {
        error "adc: the model gave [llength $model_codes] codes for [llength $codes] inputs"
    }
    set model_error 0
    set index 0
    foreach code $codes {
        foreach conversion {0 1} transistor [dict get $measured $code] {
            set value [lindex $model_codes $index]
            puts "model_code_${code}_$conversion = $value"
            set model_error [expr {max($model_error, abs($value - $transistor))}]
            incr index
        }
    }
    puts "model_trim_code = [lindex [dict get $model calibration] 2]"
    puts "model_error_lsb = $model_error"

    # residue before each decision, model against transistors
    set agreement [agreement::residues [dict get $judged residues] [dict get $model residues] \
        [expr {1.0 / [lindex $line 0]}]]
    set worst [dict get $agreement worst_index]
    puts "residue_count = [dict get $agreement count]"
    puts [format "residue_difference_lsb = %.4f" [dict get $agreement worst_lsb]]
    puts [format "residue_difference_signed_lsb = %+.4f" [dict get $agreement worst_signed_lsb]]
    puts "residue_difference_conversion = [expr {$worst / 10}]"
    puts "residue_difference_decision = [expr {$worst % 10}]"
    set differences [dict get $agreement differences]
    puts [format "residue_difference_first_lsb = %.4f" [::tcl::mathfunc::max {*}[lmap {a b c d e f g h i j} $differences {expr {abs($a)}}]]]

    # The same with the model's trim held at the transistors' code, which
    # leaves out a calibration that settles one code away
    set held [modelrun::run $model_folder levels_held $parameters \
        [list +run=levels +levels=$levels +seed=1 +coefficient=0 +noise=0 +residues=1 +calibrate=0 +trim=$trim_code]]
    set agreement [agreement::residues [dict get $judged residues] [dict get $held residues] \
        [expr {1.0 / [lindex $line 0]}]]
    puts [format "residue_difference_held_lsb = %.4f" [dict get $agreement worst_lsb]]
    set cpu_total [expr {$cpu_total + $params::cpu + $modelrun::cpu}]
}
puts [format "cosim_reversal_ps = %.3f" [expr {$reversal_most * 1e12}]]
puts [format "cpu_s = %.1f" $cpu_total]
