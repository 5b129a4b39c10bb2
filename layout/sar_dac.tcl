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
proc mim {size x y} {
    set name [device_cell cap_mim_m3_1 [list w $size l $size wmin 1.0 lmin 1.0]]
    getcell $name child 0 0 parent [grid [expr {$x + 0.73}]]um [grid $y]um
}

# Offsets from the capm centre of a MIM of side size
proc mim_pad {size} {return [expr {$size / 2.0 - 0.195}]}
proc mim_strip {size} {return [list [expr {$size / 2.0 + 1.16}] [expr {$size / 2.0 + 1.64}]]}
proc mim_plate_right {size} {return [expr {$size / 2.0 + 1.66}]}

# A dummy has both plates on vss: its top pad is joined to its plate contact
proc mim_dummy {size x y} {
    mim $size $x $y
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

# Placement, top row first. Each slot is side and bit, b for the bridge,
# . for a dummy. Upper units (top plate X) stand above the lower units (top
# plate Y), each bit of a side is point-symmetric about its band's centre
# where the slots allow, and both sides share the column centroid. The
# bridges sit in the middle of the row where the two bands meet, with the
# calibration units beside them. Dummies flank each bridge: a bridge's bottom
# plate is X, and a lower unit's plate beside it would couple its bit
# straight onto X (about 0.2 fF, 0.2 LSB). The bit-6 units stand at the edge
# columns and a bit-9 pair above the bridges: there a unit's bottom plate
# couples 0.3 to 0.4 fF more to X, and bit 6 is the unit that the
# calibration matches the lower segment to, so the excess would count twice
# at every major transition (0.9 LSB of DNL in the model).
set upper_rows {
    {n9 p9 n7 p7 .  .  p9 n9}
    {n9 p9 n8 p8 p8 n8 p9 n9}
    {n9 p9 n8 p8 p8 n8 p9 n9}
    {n6 p6 n9 p9 p7 n7 p9 n9}
}
set lower_rows {
    {n1 .  nb pb .  n0 p2 n2}
    {n5 p5 .  .  p0 n4 p5 n5}
    {n5 p5 n4 p4 p4 n4 p5 n5}
    {n5 p5 n3 p3 p4 n4 p5 n5}
    {n5 p5 n3 p3 p3 n3 p5 n5}
    {n5 p5 n4 p4 p3 n3 p5 n5}
    {n5 p5 n4 p4 p4 n4 p5 n5}
    {n5 p5 n4 p1 p4 .  p5 n5}
    {n2 p2 n5 p4 p5 .  p5 n5}
}

# Units of each bit, as in the schematic
set units_per_bit {9 8 8 4 7 2 6 1 5 16 4 8 3 4 2 2 1 1 0 1}

# Bottom-plate buses: left of the array, or right
set left_bits {9 8 7 6 1}

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

# Pitch from the larger of unit and bridge: capm to a foreign metal3 plate
# 1.34 um (capm.2b with capm.3), plate contact 1.66 um right of the capm
set big      [expr {max($unit, $bridge)}]
set pitch_x  [grid [expr {$big + 3.2}]]
set pitch_y  [grid [expr {($big + $unit) / 2.0 + 1.85}]]
set columns  [llength [lindex $upper_rows 0]]
set strap    1.2

# Band gap: bridge capm top (edge) to the capm of the upper unit above it.
# It holds a vss shield on metal4 and, above it, the bridge's X connection.
set edge     [expr {$big / 2.0}]
set upper_y0 [expr {$edge + 3.2 + $unit / 2.0}]

proc column_x {column} {
    global pitch_x
    return [expr {$column * $pitch_x}]
}
proc upper_y {row} {
    global upper_y0 pitch_y
    return [expr {$upper_y0 + $row * $pitch_y}]
}
proc lower_y {row} {
    global pitch_y
    return [expr {-$row * $pitch_y}]
}

# slots(band,row,column) = {side what}, rows counted away from the gap
array set slots {}
set count [llength $upper_rows]
for {set row 0} {$row < $count} {incr row} {
    set tokens [lindex $upper_rows [expr {$count - 1 - $row}]]
    for {set column 0} {$column < $columns} {incr column} {
        set slots(upper,$row,$column) [lindex $tokens $column]
    }
}
set count [llength $lower_rows]
for {set row 0} {$row < $count} {incr row} {
    set tokens [lindex $lower_rows $row]
    for {set column 0} {$column < $columns} {incr column} {
        set slots(lower,$row,$column) [lindex $tokens $column]
    }
}
set upper_count [llength $upper_rows]
set lower_count [llength $lower_rows]

# Check the table against the schematic
array set placed {}
foreach key [array names slots] {
    set token $slots($key)
    if {$token ne "." && [string index $token 1] ne "b"} {
        incr placed($token)
    }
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

foreach key [array names slots] {
    lassign [split $key ,] band row column
    set token $slots($key)
    set x [column_x $column]
    set y [${band}_y $row]
    if {$token eq "."} {
        mim_dummy $unit $x $y
    } elseif {[string index $token 1] eq "b"} {
        mim $bridge $x $y
    } else {
        mim $unit $x $y
    }
}

# Ring of dummies
set ring_left   -1
set ring_right  $columns
set ring_top    [upper_y $upper_count]
set ring_bottom [lower_y $lower_count]
set ring_rows   [list $ring_top $ring_bottom]
for {set row 0} {$row < $upper_count} {incr row} {lappend ring_rows [upper_y $row]}
for {set row 0} {$row < $lower_count} {incr row} {lappend ring_rows [lower_y $row]}
foreach y $ring_rows {
    mim_dummy $unit [column_x $ring_left] $y
    mim_dummy $unit [column_x $ring_right] $y
}
for {set column 0} {$column < $columns} {incr column} {
    mim_dummy $unit [column_x $column] $ring_top
    mim_dummy $unit [column_x $column] $ring_bottom
}

# Ring joined on metal4
set left  [column_x $ring_left]
set right [column_x $ring_right]
rect m4 [expr {$left - 0.5}] $ring_bottom [expr {$left + 0.5}] $ring_top
rect m4 [expr {$right - 0.5}] $ring_bottom [expr {$right + 0.5}] $ring_top
rect m4 $left [expr {$ring_top - 0.5}] $right [expr {$ring_top + 0.5}]
rect m4 $left [expr {$ring_bottom - 0.5}] $right [expr {$ring_bottom + 0.5}]

# Dummies at the outer end of a column reach the ring
foreach {band ring} [list upper $ring_top lower $ring_bottom] {
    set count [set ${band}_count]
    for {set column 0} {$column < $columns} {incr column} {
        set row $count
        while {$row > 0 && $slots($band,[expr {$row - 1}],$column) eq "."} {incr row -1}
        if {$row < $count} {
            set x [column_x $column]
            rect m4 [expr {$x - 0.5}] [${band}_y $row] [expr {$x + 0.5}] $ring
        }
    }
}

# Shield between the bands, tied to the ring
set shield_low  [expr {$edge + 0.45}]
set shield_high [expr {$edge + 0.9}]
rect m4 $left $shield_low $right $shield_high

# ----------------------------------------------------------------------------
# Top plates
# ----------------------------------------------------------------------------

# Each column of a band carries one top plate net on a metal4 strap over its
# own units. The strap climbs to metal5 on its outermost unit, crosses the
# ring and drops to its bus on metal4: the p-side bus next to the ring, the
# n-side bus beyond it, reached over the p-side bus. Both buses lie on the
# same layer and span the whole array, so that both sides see the same load,
# and stand 3 um apart to
# keep the p-to-n coupling of the top plates low.
set upper_drop [expr {$ring_top + $unit / 2.0 + 1.2}]
set lower_drop [expr {$ring_bottom - $unit / 2.0 - 1.2}]
array set bus_rise {p {2.0 3.0} n {6.0 7.0}}
array set bus_hop  {p 0.0 n 5.0}

proc strap {band column} {
    global slots strap upper_count lower_count
    set count [set ${band}_count]
    set last -1
    set side ""
    set x [column_x $column]
    for {set row 0} {$row < $count} {incr row} {
        set token $slots($band,$row,$column)
        if {$token eq "."} {continue}
        if {$side ne "" && $side ne [string index $token 0]} {error "column $column of the $band band mixes sides"}
        set side [string index $token 0]
        if {$last < 0} {
            set first $row
        } elseif {$last != $row - 1} {
            # over dummies on metal5
            via via4 $x [${band}_y $last]
            via via4 $x [${band}_y $row]
            rect m5 [expr {$x - 0.8}] [${band}_y $last] [expr {$x + 0.8}] [${band}_y $row]
        }
        set from [expr {$last >= 0 && $last == $row - 1 ? $last : $row}]
        rect m4 [expr {$x - $strap / 2}] [${band}_y $from] [expr {$x + $strap / 2}] [${band}_y $row]
        set last $row
    }
    via via4 $x [${band}_y $last]
    return [list $side [${band}_y $last]]
}

array set bus_columns {}
for {set column 0} {$column < $columns} {incr column} {
    set x [column_x $column]
    foreach {band drop sign prefix} [list upper $upper_drop 1 x lower $lower_drop -1 y] {
        lassign [strap $band $column] side end
        lappend bus_columns($prefix$side) $x
        set hop [expr {$drop + $sign * $bus_hop($side)}]
        rect m5 [expr {$x - 0.8}] $end [expr {$x + 0.8}] $hop
        via via4 $x $hop
        rect m4 [expr {$x - 0.3}] $hop [expr {$x + 0.3}] [expr {$drop + $sign * [lindex $bus_rise($side) 1]}]
    }
}
foreach {prefix drop sign} [list x $upper_drop 1 y $lower_drop -1] {
    foreach side {p n} {
        lassign $bus_rise($side) near far
        rect m4 [expr {[column_x 0] - 0.8}] [expr {$drop + $sign * $near}] \
            [expr {[column_x [expr {$columns - 1}]] + 0.8}] [expr {$drop + $sign * $far}]
    }
}

# Bridge bottom plates reach X under the shield on a metal3 tab, then rise
# to a metal4 run over the shield into the strap above
for {set column 0} {$column < $columns} {incr column} {
    if {[string index $slots(lower,0,$column) 1] ne "b"} {continue}
    set x [column_x $column]
    set plate [mim_plate_right $bridge]
    set tab_top [expr {$edge + 1.75}]
    rect m3 [expr {$x + $plate - 0.56}] [expr {$bridge / 2.0 + 0.1}] [expr {$x + $plate}] $tab_top
    via via3 [expr {$x + $plate - 0.28}] [expr {$edge + 1.5}]
    rect m4 [expr {$x - $strap / 2}] [expr {$edge + 1.25}] [expr {$x + $plate}] $tab_top
    rect m4 [expr {$x - $strap / 2}] [expr {$edge + 1.25}] [expr {$x + $strap / 2}] [upper_y 0]
}

# A bridge's plate contact faces the next column's top plate across the
# channel: vss walls on metal4 stand in both channels beside every bridge
proc slot_size {token} {
    global unit bridge
    return [expr {[string index $token 1] eq "b" ? $bridge : $unit}]
}
for {set column 0} {$column < $columns} {incr column} {
    if {[string index $slots(lower,0,$column) 1] ne "b"} {continue}
    foreach pair [list [list [expr {$column - 1}] $column] [list $column [expr {$column + 1}]]] {
        lassign $pair left_column right_column
        set left_size  [expr {$left_column < 0 ? $unit : [slot_size $slots(lower,0,$left_column)]}]
        set right_size [expr {$right_column >= $columns ? $unit : [slot_size $slots(lower,0,$right_column)]}]
        set from [expr {[column_x $left_column] + $left_size / 2.0 + 1.66}]
        set to   [expr {[column_x $right_column] - $right_size / 2.0}]
        set x    [expr {($from + $to) / 2.0}]
        rect m4 [expr {$x - 0.2}] [lower_y 1] [expr {$x + 0.2}] $shield_high
        set wall($right_column) $x
    }
}

# Dummies beside a bridge rise to the shield, those under it reach a wall
for {set column 0} {$column < $columns} {incr column} {
    set x [column_x $column]
    if {$slots(lower,0,$column) eq "."} {
        rect m4 [expr {$x - 0.5}] [lower_y 0] [expr {$x + 0.5}] $shield_low
    }
    if {$slots(lower,1,$column) eq "." && [string index $slots(lower,0,$column) 1] eq "b"} {
        set y [lower_y 1]
        rect m4 $x [expr {$y - 0.5}] $wall([expr {$column + 1}]) [expr {$y + 0.5}]
    }
}

# ----------------------------------------------------------------------------
# Bottom plates
# ----------------------------------------------------------------------------

# In every row each bottom-plate net has its own metal2 track under the
# units, entered by a via2 in the plate beside the capm. Tracks run out under
# the ring to vertical metal2 buses, crossing the other buses on metal1.
set bus_left_edge  [expr {[column_x $ring_left] - $unit / 2.0 - 0.8}]
set bus_right_edge [expr {[column_x $ring_right] + [mim_plate_right $unit] + 0.6}]
set left_nets  {}
set right_nets {}
foreach side {p n} {
    foreach {bit units} $units_per_bit {
        if {$bit in $left_bits} {lappend left_nets bp_$side$bit} else {lappend right_nets bp_$side$bit}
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

foreach band {upper lower} {
    for {set row 0} {$row < [set ${band}_count]} {incr row} {
        set y [${band}_y $row]
        set row_nets {}
        for {set column 0} {$column < $columns} {incr column} {
            set token $slots($band,$row,$column)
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
# ring through the shield, vdd and vcm on the right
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
rect m4 $vss_x $shield_low $left $shield_high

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
