# ============================================================================
# params.tcl  model parameters from transistor runs at the corner
# ============================================================================

source [file join [file dirname [file normalize [info script]]] .. meas fit.tcl]
source [file join [file dirname [file normalize [info script]]] .. meas logvalues.tcl]
source [file join [file dirname [file normalize [info script]]] .. meas weights.tcl]

namespace eval params {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cpu 0.0
    variable units_per_bit {9 8 8 4 7 2 6 1 5 16 4 8 3 4 2 2 1 1 0 1}
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc params::run {folder name text} {
    variable cpu
    set path [file join $folder $name.sp]
    set file [open $path w]
    puts $file $text
    close $file
    set status [catch {exec -ignorestderr bash -c "cd '$folder' && TIMEFORMAT='%3U %3S' && { time ngspice -b $name.sp >$name.log 2>&1 ; } 2>$name.cpu"} message]
    set file [open [file join $folder $name.log]]
    set log [read $file]
    close $file
    set file [open [file join $folder $name.cpu]]
    set times [string trim [read $file]]
    close $file
    if {![regexp {^([0-9.]+) ([0-9.]+)$} $times -> user system]} {
        error "params: no CPU time of ngspice for $path: '$times'"
    }
    set cpu [expr {$cpu + $user + $system}]
    if {$status || [regexp -line {^\s*(Error|ERROR|.*simulation\(s\) aborted|.*Timestep too small).*$} $log line]} {
        set reason [expr {[info exists line] ? $line : $message}]
        error "params: ngspice failed in $path: $reason"
    }
    return $log
}

proc params::pwl {events vdd} {
    set level [lindex $events 1]
    set points "0 [expr {$level * $vdd}]"
    foreach {time state} [lrange $events 2 end] {
        append points " [expr {$time - 0.5e-9}] [expr {$level * $vdd}] [expr {$time + 0.5e-9}] [expr {$state * $vdd}]"
        set level $state
    }
    return "pwl($points)"
}

# ----------------------------------------------------------------------------
# Node totals
# ----------------------------------------------------------------------------

# Two frames of sar_core, trim at code 0 then 127. In each, an MSB step (8
# units on X) and a lower 16-unit step (on Y) move both nodes of both
# sides, and the four moves of a side give the totals of its X and Y and
# its bridge, MOS gates and junctions included. A lone unit charged by a
# known current for 350 ns gives the unit; the current stops there because
# a unit charged over the whole run climbs past 100 V and stops the
# transient. The clock is held low, which keeps the comparator in reset
# with comp_en low and saves the run its clock edges.
#
# Each side is fitted on its own. The two top plates differ by a few fF of
# extracted wiring (the p plate 3.2 fF heavier at tt_1v80_27 on the present
# array), and a model that took one side's totals for both lost 0.1 % of
# gain against the transistors.
proc params::nodes {folder header netlist vdd caps} {
    variable root
    set frame 2e-6
    set events [dict create]
    foreach name {sample reset_lower reset_top comp_en} {
        dict set events $name {0 0}
    }
    foreach bit {9 8 7 6 5 4 3 2 1 0} {
        dict set events dac_hi$bit {0 0}
        dict set events dac_lo$bit {0 0}
    }
    foreach bit {6 5 4 3 2 1 0} {
        dict set events trim$bit {0 0}
    }
    dict set events sample      {0 1}
    dict set events reset_lower {0 1}
    foreach index {0 1} {
        set begin [expr {$index * $frame}]
        if {$index > 0} {
            dict lappend events sample $begin 1
            dict lappend events reset_lower $begin 1
            dict lappend events dac_hi9 [expr {$begin + 10e-9}] 0
            dict lappend events dac_hi5 [expr {$begin + 10e-9}] 0
            foreach bit {6 5 4 3 2 1 0} {
                dict lappend events trim$bit [expr {$begin + 20e-9}] 1
            }
        }
        dict lappend events reset_lower [expr {$begin + 562.5e-9}] 0
        dict lappend events sample [expr {$begin + 625e-9}] 0
        dict lappend events dac_hi9 [expr {$begin + 750e-9}] 1
        dict lappend events dac_hi5 [expr {$begin + 1250e-9}] 1
    }
    set sources {}
    dict for {name list} $events {
        lappend sources "v$name ${name}_src 0 [pwl $list $vdd]" "r$name ${name}_src $name 50"
    }
    set hi [join [lmap bit {9 8 7 6 5 4 3 2 1 0} {string cat dac_hi $bit}]]
    set lo [join [lmap bit {9 8 7 6 5 4 3 2 1 0} {string cat dac_lo $bit}]]
    set trim [join [lmap bit {6 5 4 3 2 1 0} {string cat trim $bit}]]

    set measures {}
    foreach index {0 1} {
        set begin [expr {$index * $frame}]
        foreach side {p n} {
            foreach {name node from to} [string map [list @ $side] {
                x0 x@ 700 745   y0 y@ 700 745   b0 bp_@9 700 745
                x1 x@ 1150 1245 y1 y@ 1150 1245 b1 bp_@9 1150 1245 c0 bp_@5 1150 1245
                x2 x@ 1650 1745 y2 y@ 1650 1745 c1 bp_@5 1650 1745
            }] {
                lappend measures "meas tran ${name}${side}_$index avg v(xcore.$node) from=[expr {$begin + $from * 1e-9}] to=[expr {$begin + $to * 1e-9}]"
            }
        }
    }
    set log [run $folder nodes "odisar model, node totals at trim codes 0 and 127
.include $header
.include $netlist
.include $root/spice/sar_core.spice
vvdd     vdd      0    $vdd
vvref    vref_src 0    {vref}
rvref    vref_src vref 1k
vvcm     vcm_src  0    {vcm}
rvcm     vcm_src  vcm  1k
vvinp    vinp_src 0    {vcm}
rvinp    vinp_src vinp 1k
vvinn    vinn_src 0    {vcm}
rvinn    vinn_src vinn 1k
vclk     clk_src  0    0
rclk     clk_src  clk  50
[join $sources \n]
xcore    vdd 0 vinp vinn vref vcm clk comp_out sample reset_lower reset_top comp_en $hi $lo $trim sar_core
xunit    unit 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
iunit    0 unit pwl(0 0 100n 0 101n 1u 450n 1u 451n 0)
runit    unit 0 1e12
.control
set num_threads=1
set norefvalue
save v(unit) v(xcore.xp) v(xcore.yp) v(xcore.bp_p9) v(xcore.bp_p5) v(xcore.xn) v(xcore.yn) v(xcore.bp_n9) v(xcore.bp_n5)
tran 1n [expr {2 * $frame}]
meas tran unit_a find v(unit) at=200n
meas tran unit_b find v(unit) at=400n
[join $measures \n]
.endc
.end"]
    set names {unit_a unit_b}
    foreach index {0 1} {
        foreach side {p n} {
            foreach name {x0 y0 b0 x1 y1 b1 c0 x2 y2 c1} {
                lappend names ${name}${side}_$index
            }
        }
    }
    set values [logvalues::read $log $names]
    set cu [expr {1e-6 * 200e-9 / ([dict get $values unit_b] - [dict get $values unit_a]) * 1e15}]
    set couplings [couplings $caps $cu]
    set result [dict create unit $cu]
    foreach index {0 1} code {0 127} {
        set steps [dict create]
        foreach side {p n} {
            foreach name {x0 y0 b0 x1 y1 b1 c0 x2 y2 c1} {
                dict set steps $side $name [dict get $values ${name}${side}_$index]
            }
        }
        set fit [node_fit $steps $couplings]
        dict for {key value} $fit {
            dict set result $key$code $value
        }
    }
    return $result
}

# Totals of both sides from the levels of one node run. steps holds, for
# side p and n, the levels x0 y0 b0 before the MSB step, x1 y1 b1 c0 after
# it, and x2 y2 c1 after the lower step (X, Y, the bit-9 and bit-5 bottom
# plates of that side). Each step moves every bit-9 (or bit-5) plate of
# both sides, and its charge into a node comes from every coupling of the
# netlist between those plates and the node, wiring included. The four
# balances of X and Y of a side give its two totals and its bridge by
# least squares. Returns cxp cyp cbp cxn cyn cbn, the means cx cy cb, and
# the differential MSB step dmsb (V) of the run.
proc params::node_fit {steps couplings} {
    foreach side {p n} {
        if {![dict exists $steps $side]} {
            error "params: no levels of side $side"
        }
        foreach name {x0 y0 b0 x1 y1 b1 c0 x2 y2 c1} {
            if {![dict exists $steps $side $name]} {
                error "params: no level $name of side $side"
            }
            set value [dict get $steps $side $name]
            if {![string is double -strict $value]} {
                error "params: level $name of side $side is not a number: '$value'"
            }
            set $name$side $value
        }
    }
    set db(p) [expr {$b1p - $b0p}]
    set db(n) [expr {$b1n - $b0n}]
    set dc(p) [expr {$c1p - $c0p}]
    set dc(n) [expr {$c1n - $c0n}]
    set result [dict create]
    foreach side {p n} sense {1 -1} {
        set dx1 [expr {[set x1$side] - [set x0$side]}]
        set dy1 [expr {[set y1$side] - [set y0$side]}]
        set dx2 [expr {[set x2$side] - [set x1$side]}]
        set dy2 [expr {[set y2$side] - [set y1$side]}]
        if {$sense * $dx1 <= 0 || $sense * $dy1 <= 0 || $sense * $dx2 <= 0 || $sense * $dy2 <= 0
            || $sense * $db($side) <= 0 || $sense * $dc($side) <= 0} {
            error "params: the steps of side $side do not all move its own way ($dx1 $dy1 $dx2 $dy2)"
        }
        foreach node [list x$side y$side] {
            set q1($node) [expr {$db(p) * [coupling $couplings $node 9] + $db(n) * [coupling $couplings $node 19]}]
            set q2($node) [expr {$dc(p) * [coupling $couplings $node 5] + $dc(n) * [coupling $couplings $node 15]}]
        }
        lassign [fit::least_squares [list \
            [list $dx1 0.0 [expr {-$dy1}]] [list 0.0 $dy1 [expr {-$dx1}]] \
            [list $dx2 0.0 [expr {-$dy2}]] [list 0.0 $dy2 [expr {-$dx2}]]] \
            [list $q1(x$side) $q1(y$side) $q2(x$side) $q2(y$side)]] cx cy cb
        if {$cx <= 0 || $cy <= 0 || $cb <= 0} {
            error "params: side $side gives no usable totals (X $cx, Y $cy, bridge $cb fF)"
        }
        dict set result cx$side $cx
        dict set result cy$side $cy
        dict set result cb$side $cb
    }
    foreach name {cx cy cb} {
        dict set result $name [expr {([dict get $result ${name}p] + [dict get $result ${name}n]) / 2.0}]
    }
    dict set result dmsb [expr {($x1p - $x0p) - ($x1n - $x0n)}]
    dict set result dbp $db(p)
    dict set result dbn $db(n)
    return $result
}

# ----------------------------------------------------------------------------
# Capacitors of the netlist
# ----------------------------------------------------------------------------

# Each node's coupling to each bottom plate in sar_array: its MIM units and
# the wiring capacitors between the two nets. Returns a dict with couple
# {node plate} -> list of {mim W L count} and {wire fF}, bridge -> list of
# {W L}, and trim {node bit} -> list of {W L count}.
proc params::capacitors {netlist} {
    set file [open $netlist]
    set text [read $file]
    close $file
    set text [string map {"\n+" " "} $text]
    set cell ""
    set couple [dict create]
    set bridge {}
    set trim [dict create]
    set nodes {xp yp xn yn}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set cell [lindex $words 1]
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            set cell ""
            continue
        }
        if {$cell ni {sar_array sar_trim} || [llength $words] < 4} {
            continue
        }
        lassign $words name first second model
        if {[string index $name 0] eq "x" && $model eq "sky130_fd_pr__cap_mim_m3_1"} {
            set w ""
            set l ""
            set count 1
            foreach word [lrange $words 4 end] {
                regexp {^w=([0-9.e+-]+)$} $word -> w
                regexp {^l=([0-9.e+-]+)$} $word -> l
                regexp {^mf=([0-9]+)$} $word -> count
            }
            if {![string is double -strict $w] || ![string is double -strict $l]} {
                error "params: a MIM of $cell has no w or l: $line"
            }
            if {$cell eq "sar_trim"} {
                if {$first in {yp yn} && [regexp {^free_[pn]([0-6])$} $second -> bit]} {
                    dict lappend trim "$first $bit" [list $w $l $count]
                }
                continue
            }
            if {[lsort [list $first $second]] in {{xp yp} {xn yn}}} {
                lappend bridge [list $w $l]
                continue
            }
            foreach {node plate} [list $first $second $second $first] {
                if {$node in $nodes && [regexp {^bp_([pn])([0-9])$} $plate -> side bit]} {
                    set index [expr {($side eq "n" ? 10 : 0) + $bit}]
                    dict lappend couple "$node $index" [list mim $w $l $count]
                }
            }
        } elseif {[string index $name 0] eq "c" && $cell eq "sar_array"} {
            if {![string is double -strict $model]} {
                error "params: cannot read the wiring capacitor: $line"
            }
            foreach {node plate} [list $first $second $second $first] {
                if {$node in $nodes && [regexp {^bp_([pn])([0-9])$} $plate -> side bit]} {
                    set index [expr {($side eq "n" ? 10 : 0) + $bit}]
                    dict lappend couple "$node $index" [list wire [expr {$model * 1e15}]]
                }
            }
        }
    }
    if {[llength $bridge] != 2} {
        error "params: [llength $bridge] bridge capacitors in sar_array, expected one a side"
    }
    # every bit has its own units on its own node
    variable units_per_bit
    foreach {bit units} $units_per_bit {
        foreach side {p n} offset {0 10} {
            set node [expr {$bit >= 6 ? "x$side" : "y$side"}]
            set count 0
            if {[dict exists $couple "$node [expr {$offset + $bit}]"]} {
                foreach item [dict get $couple "$node [expr {$offset + $bit}]"] {
                    if {[lindex $item 0] eq "mim"} {
                        incr count [lindex $item 3]
                    }
                }
            }
            if {$count != $units} {
                error "params: bit $bit of side $side has $count units on $node, expected $units"
            }
        }
    }
    foreach node {yp yn} {
        foreach bit {0 1 2 3 4 5 6} {
            if {![dict exists $trim "$node $bit"]} {
                error "params: trim bit $bit has no cells on $node"
            }
        }
    }
    return [dict create couple $couple bridge $bridge trim $trim]
}

# ----------------------------------------------------------------------------
# Comparator offset and noise
# ----------------------------------------------------------------------------

# Mismatch draws of the kit's models, one deck a seed, since twenty
# instances in one deck cost several times more. Each deck
# runs a staircase of 4 mV steps from -20 mV, then one of 0.5 mV steps from
# the last low step, and the offset lies between the last low and the first
# high decision of the second. Step k lands 5 ns after rising edge k and is
# evaluated at the falling edge that follows. Steps of 0.1 ns are forced
# over the first 10 ns of each evaluation, where the latch regenerates, by
# a source that repeats its breakpoints every clock period.
proc params::offset {folder header netlist vdd seeds} {
    if {[llength $seeds] == 0} {
        error "params: no mismatch seeds given"
    }
    foreach index $seeds {
        if {![string is integer -strict $index] || $index < 1} {
            error "params: a mismatch seed must be a positive integer, not '$index'"
        }
    }
    if {[llength [lsort -unique $seeds]] != [llength $seeds]} {
        error "params: a mismatch seed is given twice in '$seeds'"
    }

    set file [open $header]
    set text [read $file]
    close $file
    if {![string match "*.param MC_MM_SWITCH=0*" $text]} {
        error "params: the header has no mismatch switch to turn on"
    }
    if {[regsub -all -line {^\.option seed=\d+\s*$} $text "" text] != 1} {
        error "params: the header does not hold exactly one seed"
    }
    set text [string map {".param MC_MM_SWITCH=0" ".param MC_MM_SWITCH=1"} $text]

    set marks "0 0"
    set level 0
    for {set point 0} {$point <= 100} {incr point} {
        set level [expr {1 - $level}]
        append marks [format " %.3fn %d" [expr {62.5 + $point * 0.1}] $level]
    }
    append marks " 125n $level"

    set offsets {}
    foreach index $seeds {
        set mismatch [file join $folder mismatch$index.spice]
        set file [open $mismatch w]
        puts $file "$text\n.option seed=$index"
        close $file
        set log [run $folder offset$index "odisar model, comparator offset of mismatch draw $index
.include $mismatch
.include $netlist
vsupply vdd 0 $vdd
xdut vdd 0 pin_p pin_n clk comp_en comp_out sar_comp
cload comp_out 0 5f
vclock clock_source 0 pulse($vdd 0 62n 1n 1n 61.5n 125n)
rclock clock_source clk 50
venable enable_source 0 pwl(0 0 5n 0 6n $vdd)
renable enable_source comp_en 50
vdrive drive 0 pwl(0 0 1n 0)
bsource_p source_p 0 v = {vcm} + 0.5 * v(drive)
bsource_n source_n 0 v = {vcm} - 0.5 * v(drive)
rplate_p source_p pin_p 10k
rplate_n source_n pin_n 10k
xarray_p pin_p 0 sky130_fd_pr__cap_mim_m3_1 w=17.35 l=17.35 mult=1
xarray_n pin_n 0 sky130_fd_pr__cap_mim_m3_1 w=17.35 l=17.35 mult=1
vmarks marks 0 pwl($marks) r=0
rmarks marks 0 1k
.control
set num_threads=1
set norefvalue
save comp_out
option reltol=1e-4
set setup_plot = \"\$curplot\"
let start = -20e-3
let step = 4e-3
let count = 11
let pass = 0
let valid = 1
while pass lt 2
  let value = start
  set points = \"0 \$&value\"
  let index = 1
  while index lt count
    let edge = 125n * index + 5n
    let settled = edge + 1n
    let previous = start + step * (index - 1)
    let value = start + step * index
    set points = \"\$points \$&edge \$&previous \$&settled \$&value\"
    let index = index + 1
  end
  alter vdrive pwl = \[ \$points \]
  let stop = 125n * count + 100n
  tran 1n \$&stop 0 2n
  set run_plot = \"\$curplot\"
  let half = [expr {$vdd / 2.0}]
  meas tran flip when v(comp_out)=\$&half rise=1 td=100n
  let after = flip + 20n
  meas tran lowest min v(comp_out) from=\$&after to=\$&stop
  meas tran first_level find v(comp_out) at=120n
  setplot \$setup_plot
  let run_half = {\$run_plot}.half
  let run_lowest = {\$run_plot}.lowest
  let run_first = {\$run_plot}.first_level
  let run_flip = {\$run_plot}.flip
  if run_lowest lt run_half
    let valid = 0
  end
  if run_first gt run_half
    let valid = 0
  end
  let high = floor((run_flip - 62.5n) / 125n)
  let crossing = start + step * (high - 0.5)
  if pass eq 0
    let start = start + step * (high - 1)
    let step = 0.5e-3
    let count = 9
  end
  let pass = pass + 1
end
let offset_v = crossing
if valid gt 0
  print offset_v
end
.endc
.end"]
        lappend offsets [dict get [logvalues::read $log {offset_v}] offset_v]
    }
    return $offsets
}

# The comparator noise deck of the project, at this corner
proc params::noise {folder header netlist} {
    variable root
    set file [open [file join $root bench comparator_noise.sp]]
    set lines [split [read $file] \n]
    close $file
    set body [join [lrange $lines 1 end] \n]
    regsub {\n\.end\s*$} $body "" body
    set log [run $folder noise "odisar model, comparator noise estimate
.include $header
.include $netlist
$body
.end"]
    return [expr {[dict get [logvalues::read $log {noise_uv}] noise_uv] * 1e-6}]
}

# ----------------------------------------------------------------------------
# Sampling switch
# ----------------------------------------------------------------------------

# Twelve holds of a -1 dBFS sine at 240.1 kHz on sar_sample with top-plate
# loads. Each pin's held error is fitted against its level and slope, and
# the differential droop over the ten comparisons against the held value.
# Each load is a MIM of the top plate's total from the node run, since the
# held error shares the switch's charge with the whole node; a fixed
# 17.3 um load, 9 % light at tt_1v80_27, left the model's held input
# 0.03 % low in gain.
# The holds are 7/12 of a sine period apart, 2.43 us, so that the twelve
# fall on twelve evenly spread phases; at the converter's 2 us they would
# crowd near two phases.
proc params::sampling {folder header netlist vdd nodes} {
    set load [expr {([dict get $nodes cx0] + [dict get $nodes cx127]) / 2}]
    set side [format %.3f [expr {4.15 * sqrt($load / [dict get $nodes unit]) - 0.15}]]
    set count 12
    set frequency 240.1e3
    set period [expr {7.0 / 12.0 / $frequency}]
    set measures {}
    set log [run $folder sampling "odisar model, sampling error and droop
.include $header
.include $netlist
.param frequency = $frequency
.param amplitude = 0.485
vdd   vdd   0 $vdd
vsigp sigp  0 sin(0.6 {amplitude} {frequency} 0 0 37)
vsign sign  0 sin(0.6 {-amplitude} {frequency} 0 0 37)
rinp  sigp  vinp 1k
rinn  sign  vinn 1k
vclk  clock 0 pulse(0 $vdd 0 1n 1n 624n $period)
rclk  clock sample 50
xdut   vdd 0 vinp vinn topp topn sample sar_sample
xloadp topp 0 sky130_fd_pr__cap_mim_m3_1 W=$side L=$side MF=1
xloadn topn 0 sky130_fd_pr__cap_mim_m3_1 W=$side L=$side MF=1
.control
set num_threads=1
set norefvalue
save v(sigp) v(sign) v(topp) v(topn)
option trtol=1
tran 0.5n [expr {($count + 1) * $period}]
linearize
let step = time\[1\] - time\[0\]
let k = 1
while k <= $count
  let instant = floor((k*$period + 625.5n) / step + 0.5)
  let settled = instant + floor(10n / step + 0.5)
  let finish  = instant + floor(1250n / step + 0.5)
  let near    = floor(1n / step + 0.5)
  let xp = v(sigp)\[instant\]
  let xn = v(sign)\[instant\]
  let sp = (v(sigp)\[instant + near\] - v(sigp)\[instant - near\]) / (2*near*step) * 1u
  let sn = (v(sign)\[instant + near\] - v(sign)\[instant - near\]) / (2*near*step) * 1u
  let ep = v(topp)\[settled\] - xp
  let en = v(topn)\[settled\] - xn
  let droop = (v(topp)\[finish\] - v(topn)\[finish\]) - (v(topp)\[settled\] - v(topn)\[settled\])
  echo hold \$&k \$&xp \$&sp \$&ep \$&xn \$&sn \$&en \$&droop
  let k = k + 1
end
.endc
.end"]
    set holds {}
    foreach line [split $log \n] {
        if {[regexp {^hold\s+(.*)$} $line -> rest]} {
            set words [regexp -all -inline {\S+} $rest]
            if {[llength $words] != 8} {
                error "params: cannot read the hold line '$line'"
            }
            foreach word $words {
                if {![string is double -strict $word]} {
                    error "params: cannot read the hold line '$line'"
                }
            }
            lappend holds $words
        }
    }
    if {[llength $holds] != $count} {
        error "params: [llength $holds] holds in the sampling run, expected $count"
    }
    return [sampling_fit $holds]
}

# Pin error e = p0 + p1 x + p2 x^2 - (l0 + l1 x + l2 x^2) s, and droop
# d = d0 + d1 (xp - xn)
proc params::sampling_fit {holds} {
    set rows {}
    set targets {}
    set droop_rows {}
    set droops {}
    foreach hold $holds {
        if {[llength $hold] != 8} {
            error "params: a hold of [llength $hold] values: '$hold'"
        }
        foreach value $hold {
            if {![string is double -strict $value]} {
                error "params: a value of a hold is not a number: '$hold'"
            }
        }
        lassign $hold index xp sp ep xn sn en droop
        foreach {x s e} [list $xp $sp $ep $xn $sn $en] {
            lappend rows [list 1.0 $x [expr {$x * $x}] [expr {-$s}] [expr {-$x * $s}] [expr {-$x * $x * $s}]]
            lappend targets $e
        }
        lappend droop_rows [list 1.0 [expr {$xp - $xn}]]
        lappend droops $droop
    }
    set pin [fit::least_squares $rows $targets]
    set held [fit::least_squares $droop_rows $droops]
    return [dict create pedestal [lrange $pin 0 2] lag [lrange $pin 3 5] droop $held \
        residual [fit::residual $rows $targets $pin]]
}

# The kit's MIM, C = 2 fF/um2 (w + 0.15)(l + 0.15) at typical, scaled to
# the 4 um unit measured at the corner
proc params::mim {w l unit} {
    return [expr {($w + 0.15) * ($l + 0.15) * $unit / (4.15 * 4.15)}]
}

# Each node's coupling to each bottom plate at a unit of the corner: dict
# {node plate} -> {total mim units unit_area}, in fF and um2
proc params::couplings {caps unit} {
    set result [dict create]
    dict for {key items} [dict get $caps couple] {
        set mim 0.0
        set wire 0.0
        set units 0
        set unit_area 16.0
        foreach item $items {
            if {[lindex $item 0] eq "wire"} {
                set wire [expr {$wire + [lindex $item 1]}]
            } else {
                lassign $item kind w l count
                set mim [expr {$mim + $count * [mim $w $l $unit]}]
                set unit_area [expr {$w * $l}]
                incr units $count
            }
        }
        dict set result $key [list [expr {$mim + $wire}] $mim $units $unit_area]
    }
    return $result
}

proc params::coupling {couplings node plate} {
    if {![dict exists $couplings "$node $plate"]} {
        return 0.0
    }
    return [lindex [dict get $couplings "$node $plate"] 0]
}

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

# Y that each trim bit adds, bits 0 to 6: the span from code 0 to 127 of
# both sides' mean, shared in proportion to each bit's MIM area
proc params::trim_steps {nodes caps} {
    set unit [dict get $nodes unit]
    set span [expr {[dict get $nodes cy127] - [dict get $nodes cy0]}]
    set total_area 0.0
    foreach bit {0 1 2 3 4 5 6} {
        set area($bit) 0.0
        foreach item [dict get [dict get $caps trim] "yp $bit"] {
            lassign $item w l count
            set area($bit) [expr {$area($bit) + $count * [mim $w $l $unit]}]
        }
        set total_area [expr {$total_area + $area($bit)}]
    }
    return [lmap bit {0 1 2 3 4 5 6} {expr {$span * $area($bit) / $total_area}}]
}

# The model's file: node totals at code 0 and the trim steps from the two
# node runs, each plate's coupling from the netlist scaled to the unit of
# this corner, and the sampling and comparator figures
proc params::write {path nodes caps sampling offsets noise} {
    set unit [dict get $nodes unit]
    set lines {}
    lappend lines "vref 1.2" "vcm 0.6"
    foreach side {p n} {
        lappend lines [format "total_x$side %.6f" [expr {([dict get $nodes cx${side}0] + [dict get $nodes cx${side}127]) / 2}]]
        lappend lines [format "total_y0$side %.6f" [dict get $nodes cy${side}0]]
        lappend lines [format "bridge_$side %.6f" [expr {([dict get $nodes cb${side}0] + [dict get $nodes cb${side}127]) / 2}]]
    }
    lassign [lindex [dict get $caps bridge] 0] w l
    lappend lines [format "bridge_mim %.6f" [mim $w $l $unit]]
    lappend lines [format "bridge_area %.4f" [expr {$w * $l}]]

    foreach bit {0 1 2 3 4 5 6} step [trim_steps $nodes $caps] {
        lappend lines [format "trim_step$bit %.6f" $step]
    }

    # plates: MIM units at this corner's unit, then the wiring between the nets
    set couplings [couplings $caps $unit]
    foreach node {xp yp xn yn} {
        for {set plate 0} {$plate < 20} {incr plate} {
            if {[dict exists $couplings "$node $plate"]} {
                lassign [dict get $couplings "$node $plate"] total mim units unit_area
                lappend lines [format "couple %s %d %.6f %.6f %d %.4f" $node $plate \
                    $total $mim $units $unit_area]
            }
        }
    }
    foreach index {0 1 2} {
        lappend lines [format "pedestal$index %.9e" [lindex [dict get $sampling pedestal] $index]]
        lappend lines [format "lag$index %.9e" [lindex [dict get $sampling lag] $index]]
    }
    lappend lines [format "droop0 %.9e" [lindex [dict get $sampling droop] 0]]
    lappend lines [format "droop1 %.9e" [lindex [dict get $sampling droop] 1]]
    if {[llength $offsets] > 0} {
        lassign [fit::mean_sigma $offsets] mean sigma
    } else {
        set mean 0.0
        set sigma 0.0
    }
    lappend lines [format "offset_mean %.9e" $mean]
    lappend lines [format "offset_sigma %.9e" $sigma]
    lappend lines [format "noise_rms %.9e" $noise]
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
}

# ----------------------------------------------------------------------------
# Full scale of the parameters
# ----------------------------------------------------------------------------

# Differential top-plate step of the MSB that a parameter file (read by
# weights::read) gives, X and Y floating, trim at code, every coupling of
# both sides' bit-9 plates counted as the model's conversion counts it.
# Full scale is twice this.
proc params::file_step {contents code} {
    set swing [expr {[weights::value $contents vref] - [weights::value $contents vcm]}]
    set trim 0.0
    for {set bit 0} {$bit < 7} {incr bit} {
        if {($code >> $bit) & 1} {
            set trim [expr {$trim + [weights::value $contents trim_step$bit]}]
        }
    }
    return [expr {$swing * [weights::step $contents 9 $trim]}]
}

# Full scales at trim codes 0 and 127: the transistors' from the node run's
# MSB step, scaled to the swing of the parameter file, and the model's from
# its file. Returns a dict of transistor_v and model_v, a value a code.
proc params::fullscales {path nodes} {
    set contents [weights::read $path]
    set swing [expr {[weights::value $contents vref] - [weights::value $contents vcm]}]
    set result [dict create transistor_v {} model_v {}]
    foreach code {0 127} {
        set moved [expr {([dict get $nodes dbp$code] - [dict get $nodes dbn$code]) / 2.0}]
        dict lappend result transistor_v [expr {2.0 * [dict get $nodes dmsb$code] * $swing / $moved}]
        dict lappend result model_v [expr {2.0 * [file_step $contents $code]}]
    }
    return $result
}
