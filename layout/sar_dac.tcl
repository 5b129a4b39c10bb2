# ============================================================================
# sar_dac.tcl  draws the capacitor array and the trim bank
# ============================================================================
# Run by Magic in batch from the project's root. LAYOUT_OUT names the output
# folder (default build/layout).

snap internal
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out

# ----------------------------------------------------------------------------
# Sizes, read from the schematic generators
# ----------------------------------------------------------------------------

proc generator_value {file name} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    if {![regexp -line "^set\\s+$name\\s+(\\S+)" $text -> value]} {
        error "no 'set $name' in $file"
    }
    return $value
}

set unit    [generator_value xschem/sar_array.tcl unit]
set bridge  [generator_value xschem/sar_array.tcl bridge]
set bridge_l [generator_value xschem/sar_array.tcl bridge_l]
set cell    [generator_value xschem/sar_trim.tcl cell]
set tie_w   [generator_value xschem/sar_trim.tcl tie_w]
set tie_l   [generator_value xschem/sar_trim.tcl tie_l]
set finger_slices [generator_value xschem/sar_trim.tcl finger_slices]
foreach bit {6 5 4} {
    set cell_of($bit) $cell
}
foreach bit {3 2 1 0} {
    set cell_of($bit) [generator_value xschem/sar_trim.tcl cell_bit$bit]
}

# ----------------------------------------------------------------------------
# Drawing primitives, in um
# ----------------------------------------------------------------------------

proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# cut size and metal pads of each via, metal3 pads at its minimum area
array set vias {
    via1 {m1 m2 0.26 0.32 0.32}
    via2 {m2 m3 0.28 0.40 0.50}
    via3 {m3 m4 0.32 0.50 0.40}
    via4 {m4 m5 1.18 1.40 1.60}
}

proc via {kind x y} {
    global vias
    lassign $vias($kind) lower upper cut lower_pad upper_pad
    square $lower $x $y $lower_pad
    square $upper $x $y $upper_pad
    square $kind $x $y $cut
}

# vias from metal m(from) up to m(to) at one point
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y
    }
}

proc port_label {name layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------

# One generated cell for each size, placed many times
array set device_cells {}
proc device_cell {kind parameters} {
    global device_cells
    set key "$kind $parameters"
    if {![info exists device_cells($key)]} {
        box values 0 0 0 0
        set instance [magic::gencell_create sky130_fd_pr__$kind sky130 $parameters]
        set device_cells($key) [instance list celldef $instance]
        select cell $instance
        delete
        select clear
    }
    return $device_cells($key)
}

# MIM with its capm centred on (x, y). The kit cell is centred on its metal3,
# whose bottom-plate contact lies 1.66 um beyond the right capm edge.
proc mim {size x y {length ""}} {
    set name [device_cell cap_mim_m3_1 [list w $size l [expr {$length eq "" ? $size : $length}] wmin 1.0 lmin 1.0]]
    getcell $name child 0 0 parent [grid [expr {$x + 0.73}]]um [grid $y]um
}

# Offsets from the capm centre of a MIM of side size
proc mim_pad {size} {return [expr {$size / 2.0 - 0.195}]}
proc mim_strip {size} {return [list [expr {$size / 2.0 + 1.16}] [expr {$size / 2.0 + 1.64}]]}

# A dummy has both plates on vss: its top pad is joined to its plate contact
proc mim_tie {size x y} {
    set pad [mim_pad $size]
    lassign [mim_strip $size] strip_left strip_right
    rect m4 [expr {$x + $pad - 0.3}] [expr {$y - $pad}] [expr {$x + $strip_right}] [expr {$y + $pad}]
}

# ----------------------------------------------------------------------------
# Transistor rows
# ----------------------------------------------------------------------------

# Devices stand in one row at the given pitch. Every pin drops a metal1 stub
# to a metal2 track of its net: gate tracks on the dir side of the row,
# source, drain and body tracks on the other. A net met on both sides is
# joined by a metal3 jumper past the row's end. Pin offsets follow the kit's
# generator with the gate contact on top and guard-ring metal on the left.
array set tracks {}

proc mos_row {block devices x0 pitch y dir} {
    global tracks
    set gate_nets {}
    set other_nets {}
    foreach device $devices {
        lassign $device kind w l gate drain source
        set body [expr {$kind eq "pfet_01v8" ? "vdd" : "vss"}]
        if {$gate ni $gate_nets} {lappend gate_nets $gate}
        foreach net [list $source $drain $body] {
            if {$net ni $other_nets} {lappend other_nets $net}
        }
    }
    set index 0
    foreach net $gate_nets {
        set tracks($block,g,$net) [list [expr {$y + $dir * (1.9 + $index * 0.5)}] 1e9 -1e9]
        incr index
    }
    set index 0
    foreach net $other_nets {
        set tracks($block,s,$net) [list [expr {$y - $dir * (1.9 + $index * 0.5)}] 1e9 -1e9]
        incr index
    }

    set x $x0
    foreach device $devices {
        lassign $device kind w l gate drain source
        set body [expr {$kind eq "pfet_01v8" ? "vdd" : "vss"}]
        set name [device_cell $kind [list w $w l $l nf 1 topc 1 botc 0 viagl 100 full_metal 0]]
        set orient [expr {$dir > 0 ? "" : "v"}]
        getcell $name {*}$orient child 0 0 parent [grid $x]um [grid $y]um
        set side [expr {$l / 2.0 + 0.145}]
        foreach {dx dy kind_of net} [list \
                0 [expr {$w / 2.0 + 0.1}] g $gate \
                [expr {-$side}] [expr {-$w / 2.0}] s $source \
                $side [expr {-$w / 2.0}] s $drain \
                [expr {-$l / 2.0 - 0.715}] 0 s $body] {
            set pin_x [expr {$x + $dx}]
            set pin_y [expr {$y + $dir * $dy}]
            lassign $tracks($block,$kind_of,$net) track_y
            rect m1 [expr {$pin_x - 0.115}] $pin_y [expr {$pin_x + 0.115}] $track_y
            via via1 $pin_x $track_y
            extend $block $kind_of $net $pin_x
        }
        set x [expr {$x + $pitch}]
    }

    set x [expr {$x - $pitch + 2.0}]
    foreach net $gate_nets {
        if {$net in $other_nets} {
            jumper $block $net $x
            set x [expr {$x + 0.8}]
        }
    }
}

proc extend {block kind_of net x} {
    global tracks
    lassign $tracks($block,$kind_of,$net) y low high
    set tracks($block,$kind_of,$net) [list $y [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

proc track_y {block kind_of net} {
    global tracks
    return [lindex $tracks($block,$kind_of,$net) 0]
}

proc jumper {block net x} {
    set y1 [track_y $block g $net]
    set y2 [track_y $block s $net]
    rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    via via2 $x $y1
    via via2 $x $y2
    extend $block g $net $x
    extend $block s $net $x
}

proc draw_tracks {block} {
    global tracks
    foreach key [array names tracks $block,*] {
        lassign $tracks($key) y low high
        rect m2 [expr {$low - 0.2}] [expr {$y - 0.1}] [expr {$high + 0.2}] [expr {$y + 0.1}]
    }
}

# ============================================================================
# sar_array
# ============================================================================

load sar_array

# Placement, top row first. Each slot is side and bit, b for a bridge, .
# for a dummy. Every column carries one node: the p side in columns 0, 1, 6
# and 7, the n side in 2 to 5, so that both sides share the column centroid
# and a p strap stands beside an n strap in two places only. The upper units
# (top plate X) stand above three middle rows, the lower units (top plate Y)
# below them. The bridges and calibration units sit in the middle row
# between dummies, with a row of dummies above and below, because a bridge's
# bottom plate is X and a plate beside it would couple its bit straight
# onto X.
set upper_rows {
    {p9 p9 n9 n9 .  n9 .  p9}
    {p8 p6 n8 n6 n9 n8 p9 p8}
    {p8 p7 n8 n7 n7 n8 p7 p8}
    {p9 p9 n9 n9 n9 n9 p9 p9}
}
set middle_rows {
    {.  .  .  .  .  .  .  . }
    {p0 .  n0 .  nb .  pb . }
    {.  .  .  .  .  .  .  . }
}
set lower_rows {
    {p5 p5 n5 n5 n5 n5 p5 p5}
    {p4 p4 n4 n4 n4 n4 p4 p4}
    {p3 p2 n3 n2 n1 n3 p1 p3}
    {p5 p5 n5 n5 n5 n5 p5 p5}
    {p5 p5 n5 n5 n5 n5 p5 p5}
    {p3 p5 n3 n5 n2 n3 p2 p3}
    {p4 p4 n4 n4 n4 n4 p4 p4}
    {p5 .  n5 .  n5 n5 p5 p5}
}

# Units of each bit, as in the schematic
set units_per_bit {9 8 8 4 7 2 6 1 5 16 4 8 3 4 2 2 1 1 0 1}

# Bottom-plate buses: left of the array, or right. The calibration units
# run left, because a track to the right would pass under the bridges,
# whose bottom plates are X.
set left_plates {p9 p8 p7 p6 p1 p0 n9 n8 n7 n6 n1 n0}

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

# Pitch from the larger of unit and bridge: capm to a foreign metal3 plate
# 1.34 um (capm.2b with capm.3), plate contact 1.66 um right of the capm
set big      [expr {max($unit, $bridge)}]
set pitch_x  [grid [expr {$big + 3.2}]]
set pitch_y  [grid [expr {($big + $unit) / 2.0 + 1.85}]]
set columns  [llength [lindex $upper_rows 0]]
set rows     [concat $upper_rows $middle_rows $lower_rows]
set row_count [llength $rows]
set upper_count [llength $upper_rows]
set bridge_row  [expr {$upper_count + 1}]

proc column_x {column} {
    global pitch_x
    return [expr {$column * $pitch_x}]
}
proc row_y {row} {
    global pitch_y
    return [expr {-$row * $pitch_y}]
}

array set slots {}
for {set row 0} {$row < $row_count} {incr row} {
    set tokens [lindex $rows $row]
    if {[llength $tokens] != $columns} {error "row $row holds [llength $tokens] slots"}
    for {set column 0} {$column < $columns} {incr column} {
        set slots($row,$column) [lindex $tokens $column]
    }
}

# Check the table against the schematic, and one node a column
array set placed {}
for {set column 0} {$column < $columns} {incr column} {
    set sides {}
    for {set row 0} {$row < $row_count} {incr row} {
        set token $slots($row,$column)
        if {$token eq "."} {continue}
        if {[string index $token 0] ni $sides} {lappend sides [string index $token 0]}
        if {[string index $token 1] ne "b"} {incr placed($token)}
    }
    if {[llength $sides] != 1} {error "column $column holds the sides $sides"}
    set column_side($column) $sides
}
foreach side {p n} {
    foreach {bit units} $units_per_bit {
        if {[info exists placed($side$bit)] ? $placed($side$bit) != $units : 1} {
            error "placement holds [expr {[info exists placed($side$bit)] ? $placed($side$bit) : 0}] units of $side$bit, schematic $units"
        }
    }
}

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

# A ring of dummies closes the grid on every side
set ring_left   -1
set ring_right  $columns
set ring_top    [row_y -1]
set ring_bottom [row_y $row_count]
for {set row -1} {$row <= $row_count} {incr row} {
    for {set column $ring_left} {$column <= $ring_right} {incr column} {
        set x [column_x $column]
        set y [row_y $row]
        set token [expr {[info exists slots($row,$column)] ? $slots($row,$column) : "."}]
        if {$token eq "."} {
            mim $unit $x $y
        } elseif {[string index $token 1] eq "b"} {
            mim $bridge $x $y $bridge_l
        } else {
            mim $unit $x $y
        }
    }
}

# ----------------------------------------------------------------------------
# Shield
# ----------------------------------------------------------------------------

# A vss sheet on metal4 covers the whole grid and takes in every dummy's
# plates. Each active unit sits in a window of the same size around its top
# pad and bottom-plate strip, so that no unit sees another unit's metal4
# and every unit carries the same edges.
set clear 0.5

# A top pad keeps 1 um from the sheet, and 1.5 um on its left where the
# column wall allows: at 0.5 um the sidewalls of thick metal4 added 49 fF
# to each lower node and cut the trim's reach by 8 %
set pad_clear 1.0
set pad_left  1.5
set pad   [mim_pad $unit]
lassign [mim_strip $unit] strip_left strip_right
set strip_half [expr {$unit / 2.0 + 0.14}]
set sheet_left   [expr {[column_x $ring_left] - $pad - $clear}]
set sheet_right  [expr {[column_x $ring_right] + $strip_right + $clear}]
set sheet_top    [expr {$ring_top + $strip_half + $clear}]
set sheet_bottom [expr {$ring_bottom - $strip_half - $clear}]
rect m4 $sheet_left $sheet_bottom $sheet_right $sheet_top

proc window {x y size {reach 0.0} {pad_clear 0.5} {pad_left 0.5}} {
    global clear
    set pad [mim_pad $size]
    lassign [mim_strip $size] strip_left strip_right
    set half [expr {$size / 2.0 + 0.14}]
    box values [grid [expr {$x - $pad - $pad_left}]]um [grid [expr {$y - $pad - $pad_clear}]]um \
        [grid [expr {$x + $pad + $pad_clear}]]um [grid [expr {$y + $pad + $pad_clear}]]um
    erase m4
    box values [grid [expr {$x + $pad}]]um [grid [expr {$y - $half - $clear}]]um \
        [grid [expr {$x + max($strip_right, $reach) + $clear}]]um [grid [expr {$y + $half + $clear}]]um
    erase m4
}

# A dummy inside the grid keeps a window too and joins the sheet by a neck
# from its strip, because a solid corner of the sheet beside three windows
# breaks met4.5a.
proc dummy_tie {x y} {
    global unit clear
    lassign [mim_strip $unit] strip_left strip_right
    mim_tie $unit $x $y
    rect m4 [expr {$x + $strip_right}] [expr {$y - 0.5}] [expr {$x + $strip_right + $clear + 0.1}] [expr {$y + 0.5}]
}

# The bridge's window reaches right to the landing of its X run, which
# keeps 1.6 um of metal5 from the next column's strap and 0.3 um of sheet
# beside the next window
set landing [grid [expr {[lindex [mim_strip $bridge] 1] + 0.15}]]
for {set row 0} {$row < $row_count} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set token $slots($row,$column)
        if {$token eq "."} {
            window [column_x $column] [row_y $row] $unit
        } elseif {[string index $token 1] eq "b"} {
            window [column_x $column] [row_y $row] $bridge [expr {$landing + 0.7}]
        } else {
            window [column_x $column] [row_y $row] $unit 0.0 $pad_clear $pad_left
        }
    }
}

# Under each column's strap the sheet is cut from the first row to the
# last, which takes 27 fF off each lower node and 13 fF off each top plate;
# the units of a column share one node, so the cut joins like to like
set slot_half 2.3
for {set column 0} {$column < $columns} {incr column} {
    set x [column_x $column]
    box values [grid [expr {$x - $slot_half}]]um [grid [row_y [expr {$row_count - 1}]]]um \
        [grid [expr {$x + $slot_half}]]um [grid [row_y 0]]um
    erase m4
}
for {set row 0} {$row < $row_count} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {$slots($row,$column) eq "."} {
            dummy_tie [column_x $column] [row_y $row]
        }
    }
}

# ----------------------------------------------------------------------------
# Top plates
# ----------------------------------------------------------------------------

# Each column carries its node on a metal5 strap over the whole grid, ring
# included, and every active unit rises to it by one via4 at its centre. X
# straps run from the ring above to the first middle row, Y straps from
# the ring below to the bridge row, so that every unit has the same strap
# over it and past both its ends.
set x_end [expr {[row_y $upper_count] - 1.5}]
set y_end [expr {[row_y $bridge_row] + 1.5}]
set upper_drop [expr {$sheet_top + 1.4}]
set lower_drop [expr {$sheet_bottom - 1.4}]
array set bus_rise {p {2.0 3.0} n {6.0 7.0}}
array set bus_hop  {p 0.0 n 5.0}

array set bus_columns {}
for {set column 0} {$column < $columns} {incr column} {
    set x [column_x $column]
    set side $column_side($column)
    for {set row 0} {$row < $row_count} {incr row} {
        if {$slots($row,$column) ne "."} {
            via via4 $x [row_y $row]
        }
    }
    foreach {prefix from drop sign} [list x $x_end $upper_drop 1 y $y_end $lower_drop -1] {
        set hop [expr {$drop + $sign * $bus_hop($side)}]
        rect m5 [expr {$x - 0.8}] $from [expr {$x + 0.8}] $hop
        via via4 $x $hop
        rect m4 [expr {$x - 0.3}] $hop [expr {$x + 0.3}] [expr {$drop + $sign * [lindex $bus_rise($side) 1]}]
        lappend bus_columns($prefix$side) $x
    }
}
foreach {prefix drop sign} [list x $upper_drop 1 y $lower_drop -1] {
    foreach side {p n} {
        lassign $bus_rise($side) near far
        rect m4 [expr {[column_x 0] - 0.8}] [expr {$drop + $sign * $near}] \
            [expr {[column_x [expr {$columns - 1}]] + 0.8}] [expr {$drop + $sign * $far}]
    }
}

# Each bridge's bottom plate leaves its strip on metal4 for a via4 landing,
# then runs up on metal5 beside its column's Y strap and joins the X strap
# of the same column in the first middle row
lassign [mim_strip $bridge] bridge_strip_left bridge_strip_right
for {set column 0} {$column < $columns} {incr column} {
    if {[string index $slots($bridge_row,$column) 1] ne "b"} {continue}
    set x [column_x $column]
    set y [row_y $bridge_row]
    set run_x [expr {$x + $landing}]
    rect m4 [expr {$x + $bridge_strip_left}] [expr {$y - 0.7}] [expr {$run_x + 0.7}] [expr {$y + 0.7}]
    via via4 $run_x $y
    set join_y [row_y $upper_count]
    rect m5 [expr {$run_x - 0.8}] $y [expr {$run_x + 0.8}] $join_y
    rect m5 [expr {$x - 0.8}] [expr {$join_y - 0.8}] [expr {$run_x + 0.8}] [expr {$join_y + 0.8}]
}

# ----------------------------------------------------------------------------
# Bottom plates
# ----------------------------------------------------------------------------

# In every row each bottom-plate net has its own metal2 track under the
# units, entered by a via2 in the plate beside the capm. Tracks run out under
# the ring to vertical metal2 buses, crossing the other buses on metal1.
set bus_left_edge  [expr {$sheet_left - 0.3}]
set bus_right_edge [expr {$sheet_right + 0.3}]
set left_nets  {}
set right_nets {}
foreach side {p n} {
    foreach {bit units} $units_per_bit {
        if {"$side$bit" in $left_plates} {lappend left_nets bp_$side$bit} else {lappend right_nets bp_$side$bit}
    }
}
array set bus_x {}
set index 0
foreach net $left_nets {
    set bus_x($net) [expr {$bus_left_edge - 1.0 - $index * 0.7}]
    incr index
}
set index 0
foreach net $right_nets {
    set bus_x($net) [expr {$bus_right_edge + 1.0 + $index * 0.7}]
    incr index
}
array set bus_low {}
array set bus_high {}

for {set row 0} {$row < $row_count} {incr row} {
    set y [row_y $row]
    set row_nets {}
    for {set column 0} {$column < $columns} {incr column} {
        set token $slots($row,$column)
        if {$token eq "." || [string index $token 1] eq "b"} {continue}
        set net bp_$token
        if {$net ni $row_nets} {lappend row_nets $net}
        set track [expr {$y + 1.5 - [lsearch $row_nets $net] * 0.6}]
        set via_x [expr {[column_x $column] + $unit / 2.0 + 0.45}]
        via via2 $via_x $track
        if {$net in $left_nets} {
            rect m2 $bus_left_edge [expr {$track - 0.15}] $via_x [expr {$track + 0.15}]
        } else {
            rect m2 $via_x [expr {$track - 0.15}] $bus_right_edge [expr {$track + 0.15}]
        }
    }
    foreach net $row_nets {
        set track [expr {$y + 1.5 - [lsearch $row_nets $net] * 0.6}]
        set edge_x [expr {$net in $left_nets ? $bus_left_edge : $bus_right_edge}]
        via via1 $edge_x $track
        rect m1 $edge_x [expr {$track - 0.15}] $bus_x($net) [expr {$track + 0.15}]
        via via1 $bus_x($net) $track
        set bus_low($net)  [expr {[info exists bus_low($net)] ? min($bus_low($net), $track) : $track}]
        set bus_high($net) [expr {[info exists bus_high($net)] ? max($bus_high($net), $track) : $track}]
    }
}
foreach net [concat $left_nets $right_nets] {
    rect m2 [expr {$bus_x($net) - 0.15}] [expr {$bus_low($net) - 0.2}] [expr {$bus_x($net) + 0.15}] [expr {$bus_high($net) + 0.6}]
}

# ----------------------------------------------------------------------------
# Resets
# ----------------------------------------------------------------------------

# Top-plate resets above the X buses, lower-node resets below the Y buses,
# each with its own inverter pair
set device_pitch 3.5
set top_row    [expr {$upper_drop + 7.0 + 1.0 + 9 * 0.5 + 1.9}]
set bottom_row [expr {$lower_drop - 7.0 - 1.0 - 9 * 0.5 - 1.9}]
set row_x0     [column_x 0]

mos_row top [list \
    {pfet_01v8 0.84 0.15 reset_top top_b vdd} \
    {nfet_01v8 0.42 0.15 reset_top top_b vss} \
    {pfet_01v8 0.84 0.15 top_b top_on vdd} \
    {nfet_01v8 0.42 0.15 top_b top_on vss} \
    {nfet_01v8 0.42 0.5 top_on xp rxp} \
    {nfet_01v8 0.42 0.5 top_on rxp vcm} \
    {nfet_01v8 0.42 0.5 top_on xn rxn} \
    {nfet_01v8 0.42 0.5 top_on rxn vcm}] $row_x0 $device_pitch $top_row 1

mos_row bottom [list \
    {pfet_01v8 0.84 0.15 reset_lower lower_b vdd} \
    {nfet_01v8 0.42 0.15 reset_lower lower_b vss} \
    {pfet_01v8 0.84 0.15 lower_b lower_on vdd} \
    {nfet_01v8 0.42 0.15 lower_b lower_on vss} \
    {nfet_01v8 0.42 0.5 lower_on yp ryp} \
    {nfet_01v8 0.42 0.5 lower_on ryp vcm} \
    {nfet_01v8 0.42 0.5 lower_on yn ryn} \
    {nfet_01v8 0.42 0.5 lower_on ryn vcm}] $row_x0 $device_pitch $bottom_row -1

# Top plates to their resets: the p side on metal5 from its drop, over the
# n-side bus, the n side on metal4 from its bus
set xp_x [lindex $bus_columns(xp) 0]
set xn_x [lindex $bus_columns(xn) 0]
foreach {block net x from layer level} [list \
        top xp $xp_x $upper_drop m5 5 \
        top xn $xn_x [expr {$upper_drop + 6.5}] m4 4 \
        bottom yp $xp_x $lower_drop m5 5 \
        bottom yn $xn_x [expr {$lower_drop - 6.5}] m4 4] {
    set to [track_y $block s $net]
    set half [expr {$layer eq "m5" ? 0.8 : 0.5}]
    rect $layer [expr {$x - $half}] $from [expr {$x + $half}] $to
    stack $x $to 2 $level
    extend $block s $net $x
}

# Supplies run down the sides on metal4: vss on the left, joined to the
# sheet at the bridge row, vdd and vcm on the right
set vss_x [expr {[tcl::mathfunc::min {*}[lmap net $left_nets {set bus_x($net)}]] - 2.0}]
set vdd_x [expr {[tcl::mathfunc::max {*}[lmap net $right_nets {set bus_x($net)}]] + 2.0}]
set vcm_x [expr {$vdd_x + 1.5}]
foreach {net x} [list vss $vss_x vdd $vdd_x vcm $vcm_x] {
    set y1 [track_y top s $net]
    set y2 [track_y bottom s $net]
    rect m4 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
    foreach block {top bottom} {
        stack $x [track_y $block s $net] 2 4
        extend $block s $net $x
    }
}
rect m4 $vss_x [expr {[row_y $bridge_row] - 0.5}] $sheet_left [expr {[row_y $bridge_row] + 0.5}]

draw_tracks top
draw_tracks bottom

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set middle [expr {($ring_top + $ring_bottom) / 2.0}]
port_label vdd m4 $vdd_x $middle
port_label vss m4 $vss_x $middle
port_label vcm m4 $vcm_x $middle
port_label xp m4 [expr {$xp_x + 1.5}] [expr {$upper_drop + 2.5}]
port_label xn m4 [expr {$xn_x + 1.5}] [expr {$upper_drop + 6.5}]
port_label yp m4 [expr {$xp_x + 1.5}] [expr {$lower_drop - 2.5}]
port_label yn m4 [expr {$xn_x + 1.5}] [expr {$lower_drop - 6.5}]
foreach side {p n} {
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        port_label bp_$side$bit m2 $bus_x(bp_$side$bit) [expr {$bus_high(bp_$side$bit) + 0.4}]
    }
}
port_label reset_lower m2 [expr {[lindex $tracks(bottom,g,reset_lower) 1] - 0.15}] [track_y bottom g reset_lower]
port_label reset_top m2 [expr {[lindex $tracks(top,g,reset_top) 1] - 0.15}] [track_y top g reset_top]

gds write $out/sar_array.gds
puts "sar_array drawn: pitch $pitch_x x $pitch_y um"

# ============================================================================
# ============================================================================
# sar_trim
# ============================================================================

load sar_trim
array unset tracks

# Bits from left to right, each with its columns and rows of cells. Every
# bit of a side is one kit MIM array whose bottom plates join on the
# array's own metal4 strips, so no free-plate wire runs beside another bit.
# Both sides hold the same order.
set trim_bits {6 {8 8} 5 {4 8} 4 {2 8} 3 {1 8} 2 {1 4} 1 {1 2} 0 {1 1}}
foreach {bit shape} $trim_bits {
    lassign $shape columns rows
    if {$columns * $rows != (1 << $bit)} {error "trim bit $bit holds [expr {$columns * $rows}] cells"}
}

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

# Pitches of the kit array, capm centre to capm centre. Bits stand a
# further bit_gap apart. The bottom-plate strip of a column lies right of
# its capm, and the top-plate strip on the capm centre.
set half        [expr {$cell / 2.0}]
set column_dx   [expr {$cell + 3.06}]
set row_gap     1.6
set row_dy      [expr {$cell + $row_gap}]
set bit_gap     1.0
set top_end     [expr {7 * $row_dy + $row_dy / 2.0}]
set top_bar     [expr {$top_end + 1.7}]
set free_bar    [expr {-$row_dy / 2.0 - 0.675}]

# Tie rows under the cells: source and drain ends at pin_y, the vss and
# vcm tracks between the ties and the free-plate bars, gate tracks below.
# A drain's via stack stands below its bar, because its metal3 pad must
# keep 1.34 um from every capm (capm.11) and 1.2 um from the plates
# (capm.2b).
set pin_y       [expr {$free_bar - 2.6}]
set stack_y     [expr {$free_bar - 0.5}]
set vss_y       [expr {$pin_y + 1.0}]
set vcm_y       [expr {$pin_y + 1.5}]
set finger_max  [expr {$finger_slices * $tie_w}]
set finger_dx   3.0
set gate_y0     [expr {$pin_y - $finger_max - 1.1}]
set index 0
for {set bit 6} {$bit >= 0} {incr bit -1} {
    set gate_y($bit) [expr {$gate_y0 - $index * 0.5}]
    incr index
}

# capm column centres of each bit, from the side's origin
set x 0.0
foreach {bit shape} $trim_bits {
    lassign $shape columns rows
    set centres($bit) {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend centres($bit) $x
        set x [expr {$x + $column_dx}]
    }
    set x [expr {$x + $bit_gap}]
}
set side_width [expr {[lindex $centres(0) end] + $half + 1.66}]
set side_gap   12.0
set bank_x(p)  0.0
set bank_x(n)  [expr {$side_width + $side_gap}]

# ----------------------------------------------------------------------------
# Banks
# ----------------------------------------------------------------------------

proc trim_track {kind net y x} {
    global tracks
    if {![info exists tracks(ties,$kind,$net)]} {
        set tracks(ties,$kind,$net) [list $y $x $x]
    }
    extend ties $kind $net $x
}

foreach side {p n} {
    set x0 $bank_x($side)
    foreach {bit shape} $trim_bits {
        lassign $shape columns rows
        set size $cell_of($bit)
        set bit_half [expr {$size / 2.0}]
        set bit_dy   [expr {$size + $row_gap}]
        lassign [mim_strip $size] strip_left strip_right
        set name [device_cell cap_mim_m3_1 [list w $size l $size wmin 1.0 lmin 1.0 \
            nx $columns ny $rows bconnect 1 tconnect 1]]
        set first [expr {$x0 + [lindex $centres($bit) 0]}]
        set last  [expr {$x0 + [lindex $centres($bit) end]}]
        set centre_x [expr {($first + $last) / 2.0 + 0.73}]
        set centre_y [expr {($rows - 1) * $bit_dy / 2.0}]
        getcell $name child 0 0 parent [grid $centre_x]um [grid $centre_y]um

        # top plates rise to the metal5 bar, bottom plates drop to the bit's bar
        set top_row [expr {($rows - 1) * $bit_dy}]
        foreach centre $centres($bit) {
            set xc [expr {$x0 + $centre}]
            rect m4 [expr {$xc - 0.26}] $top_row [expr {$xc + 0.26}] $top_bar
            via via4 $xc $top_bar
            rect m4 [expr {$xc + $strip_left}] $free_bar [expr {$xc + $strip_right}] 0
        }
        rect m4 [expr {$first - $bit_half}] [expr {$free_bar - 0.25}] [expr {$last + $strip_right}] [expr {$free_bar + 0.25}]

        # tie fingers under the bit's own columns, gate at the bottom
        set slices  [expr {1 << $bit}]
        set fingers [expr {max(1, $slices / $finger_slices)}]
        set width   [expr {$slices * $tie_w / $fingers}]
        set device  [device_cell nfet_01v8 [list w $width l $tie_l nf 1 topc 1 botc 0 viagl 100 full_metal 0]]
        set middle  [expr {($first - $bit_half + $last + $strip_right) / 2.0}]
        for {set finger 0} {$finger < $fingers} {incr finger} {
            set xc [expr {$middle + ($finger - ($fingers - 1) / 2.0) * $finger_dx}]
            set yc [expr {$pin_y - $width / 2.0}]
            getcell $device v child 0 0 parent [grid $xc]um [grid $yc]um
            set side_dx [expr {$tie_l / 2.0 + 0.145}]
            set body_x  [expr {$xc - $tie_l / 2.0 - 0.715}]
            set gate_pin [expr {$yc - $width / 2.0 - 0.1}]

            # drain up to the free-plate bar
            set drain_x [expr {$xc + $side_dx}]
            rect m1 [expr {$drain_x - 0.115}] $pin_y [expr {$drain_x + 0.115}] $stack_y
            stack $drain_x $stack_y 1 4
            rect m4 [expr {$drain_x - 0.2}] $stack_y [expr {$drain_x + 0.2}] $free_bar

            set source_x [expr {$xc - $side_dx}]
            rect m1 [expr {$source_x - 0.115}] $pin_y [expr {$source_x + 0.115}] $vcm_y
            via via1 $source_x $vcm_y
            trim_track s vcm $vcm_y $source_x

            rect m1 [expr {$body_x - 0.115}] $yc [expr {$body_x + 0.115}] $vss_y
            via via1 $body_x $vss_y
            trim_track s vss $vss_y $body_x

            rect m1 [expr {$xc - 0.115}] $gate_pin [expr {$xc + 0.115}] $gate_y($bit)
            via via1 $xc $gate_y($bit)
            trim_track g tie$bit $gate_y($bit) $xc
        }
    }
    rect m5 [expr {$x0 - 0.8}] [expr {$top_bar - 0.8}] [expr {$x0 + [lindex $centres(0) end] + 0.8}] [expr {$top_bar + 0.8}]
}

# ----------------------------------------------------------------------------
# Bit drivers
# ----------------------------------------------------------------------------

# tie is high while reset_lower is high or the bit is on
set drivers [list \
    {pfet_01v8 0.84 0.15 reset_lower lower_b vdd} \
    {nfet_01v8 0.42 0.15 reset_lower lower_b vss}]
for {set bit 6} {$bit >= 0} {incr bit -1} {
    lappend drivers \
        [list pfet_01v8 0.84 0.15 trim$bit trim_b$bit vdd] \
        [list nfet_01v8 0.42 0.15 trim$bit trim_b$bit vss] \
        [list pfet_01v8 0.84 0.15 trim_b$bit tie$bit vdd] \
        [list pfet_01v8 0.84 0.15 lower_b tie$bit vdd] \
        [list nfet_01v8 0.42 0.15 trim_b$bit tie$bit itie${bit}_mid] \
        [list nfet_01v8 0.42 0.15 lower_b itie${bit}_mid vss]
}
set driver_y [expr {$gate_y(0) - 1.0 - 1.9 - 23 * 0.5}]
mos_row driver $drivers 0 3.5 $driver_y -1

# driver outputs and vss rise to the tie rows on metal3 in the gap
set bus_x0 [expr {$side_width + 1.5}]
set index 0
foreach net {vss tie6 tie5 tie4 tie3 tie2 tie1 tie0} {
    set x [expr {$bus_x0 + $index * 0.8}]
    set low [track_y driver s $net]
    set high [expr {$net eq "vss" ? $vss_y : $gate_y([string index $net 3])}]
    set kind [expr {$net eq "vss" ? "s" : "g"}]
    rect m3 [expr {$x - 0.2}] [expr {$low - 0.25}] [expr {$x + 0.2}] [expr {$high + 0.25}]
    via via2 $x $low
    via via2 $x $high
    extend driver s $net $x
    extend ties $kind $net $x
    incr index
}
draw_tracks driver
draw_tracks ties

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

port_label vdd m2 [expr {[lindex $tracks(driver,s,vdd) 1] - 0.15}] [track_y driver s vdd]
port_label vss m2 [expr {[lindex $tracks(ties,s,vss) 1] - 0.15}] $vss_y
port_label vcm m2 [expr {[lindex $tracks(ties,s,vcm) 1] - 0.15}] $vcm_y
port_label yp m5 $bank_x(p) $top_bar
port_label yn m5 $bank_x(n) $top_bar
port_label reset_lower m2 [expr {[lindex $tracks(driver,g,reset_lower) 1] - 0.15}] [track_y driver g reset_lower]
for {set bit 6} {$bit >= 0} {incr bit -1} {
    port_label trim$bit m2 [expr {[lindex $tracks(driver,g,trim$bit) 1] - 0.15}] [track_y driver g trim$bit]
}

gds write $out/sar_trim.gds
puts "sar_trim drawn: cell pitch $column_dx x $row_dy um"
