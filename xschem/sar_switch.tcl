# ============================================================================
# sar_switch.tcl  writes the three-level bottom-plate switch bank
# ============================================================================

source [file join [file dirname [info script]] schgen.tcl]

# Four-input NAND, the stack at minimum length
proc nand4 {name a b c d out wn wp why} {
    foreach input [list $a $b $c $d] index {a b c d} {
        schgen::pfet ${name}p$index $wp 0.15 1 $out $input vdd vdd $why
    }
    schgen::nfet ${name}na $wn 0.15 1 $out $a ${name}_1 vss $why
    schgen::nfet ${name}nb $wn 0.15 1 ${name}_1 $b ${name}_2 vss $why
    schgen::nfet ${name}nc $wn 0.15 1 ${name}_2 $c ${name}_3 vss $why
    schgen::nfet ${name}nd $wn 0.15 1 ${name}_3 $d vss vss $why
}

# Inverter with long channels, for delay
proc slow_inverter {name in out length why} {
    schgen::pfet ${name}p 0.42 $length 1 $out $in vdd vdd $why
    schgen::nfet ${name}n 0.42 $length 1 $out $in vss vss $why
}

set bits {9 8 7 6 5 4 3 2 1 0}

# Unit caps on each bit's bottom plate
array set units {9 8 8 4 7 2 6 1 5 16 4 8 3 4 2 2 1 1 0 1}

set ports {{inout vdd} {inout vss} {inout vref} {inout vcm}}
foreach bit $bits { lappend ports [list in dac_hi$bit] }
foreach bit $bits { lappend ports [list in dac_lo$bit] }
foreach bit $bits { lappend ports [list inout bp_p$bit] }
foreach bit $bits { lappend ports [list inout bp_n$bit] }
schgen::begin sar_switch xschem/sar_switch.tcl $ports

foreach bit $bits {
    set count $units($bit)
    set width [format %.2f [expr {0.42 * $count}]]

    # ------------------------------------------------------------------------
    # Non-overlapping drivers
    # ------------------------------------------------------------------------

    # mid_b falls only once both outer switches of both sides are off, and
    # high and low rise only once the vcm pair is off. Each of those three
    # answers comes back through two more inverters, so that the switch that
    # opens is well off before the next one starts to close.
    schgen::group "bit $bit drivers"
    schgen::inverter ihi$bit dac_hi$bit hi_b$bit vdd vss 0.42 0.42 "input stage"
    schgen::inverter ilo$bit dac_lo$bit lo_b$bit vdd vss 0.42 0.42 "input stage"
    nand4 imid$bit hi_b$bit lo_b$bit high_d$bit low_d$bit mid_b$bit 0.84 0.42 "vcm gate once the outer switches are off"
    schgen::inverter imidn$bit mid_b$bit mid$bit vdd vss 0.42 0.84 "vcm nmos gate"
    schgen::nor2 ihigh$bit hi_b$bit mid_d$bit high$bit vdd vss 0.42 0.84 "hi state once vcm is off"
    schgen::inverter ihighb$bit high$bit high_b$bit vdd vss 0.42 0.84 "p-side vref gate"
    schgen::nor2 ilow$bit lo_b$bit mid_d$bit low$bit vdd vss 0.42 0.84 "lo state once vcm is off"
    schgen::inverter ilowb$bit low$bit low_b$bit vdd vss 0.42 0.84 "n-side vref gate"
    foreach net {mid high_b low_b} late {mid_d high_d low_d} {
        slow_inverter i${net}x$bit $net$bit ${net}_x$bit 0.4 "non-overlap delay"
        schgen::inverter i${net}y$bit ${net}_x$bit $late$bit vdd vss 0.42 0.42 "non-overlap delay"
    }

    # ------------------------------------------------------------------------
    # Switches, in proportion to the load
    # ------------------------------------------------------------------------

    # A bottom plate held through a slow switch follows the comparator's
    # common-mode kick on the top plate, and the p and n plates of a bit sit
    # at opposite levels, so any difference between the vref PMOS and the
    # ground NMOS turns the kick into a differential error. The vref PMOS
    # sees only vref as gate drive, so on the upper bits, which sit on the
    # top plate itself, it is made nine times the NMOS. The lower bits reach
    # the top plate through the bridge at 1/32 and keep three times.
    schgen::group "bit $bit switches, $count units"
    if {$bit >= 6} {
        set ref [expr {18 * $width}]
        set ref_why "to vref, 7.56 um a unit, matched to the ground NMOS against the kick"
    } else {
        set ref [expr {6 * $width}]
        set ref_why "to vref, 2.52 um a unit, behind the bridge"
    }
    set low [expr {2 * $width}]
    foreach side {p n} up {high_b low_b} down {low high} {
        set plate bp_$side$bit
        schgen::pfet mref_$side$bit $ref 0.15 1 $plate $up$bit vref vdd $ref_why
        schgen::nfet mgnd_$side$bit $low 0.15 1 $plate $down$bit vss vss "to ground, 0.84 um a unit, stiff against the kick"
        schgen::nfet mcmn_$side$bit $low 0.15 1 $plate mid$bit vcm vss "vcm n, 0.84 um a unit, stiff against the kick"
        schgen::pfet mcmp_$side$bit $low 0.15 1 $plate mid_b$bit vcm vdd "vcm p, 0.84 um a unit"
    }
}

schgen::finish xschem/sar_switch.sch
