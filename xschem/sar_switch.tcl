# ============================================================================
# sar_switch.tcl  writes the bottom-plate switch bank schematic
# ============================================================================

source [file join [file dirname [info script]] schgen.tcl]

# Bits and the unit capacitors that each bottom plate carries
set bits {9 8 8 4 7 2 6 1 5 16 4 8 3 4 2 2 1 1 0 1}

set ports {{inout vdd} {inout vss} {inout vref} {inout vcm}}
foreach kind {dac_hi dac_lo} {
    foreach {bit units} $bits {
        lappend ports [list in $kind$bit]
    }
}
foreach side {p n} {
    foreach {bit units} $bits {
        lappend ports [list inout bp_$side$bit]
    }
}
schgen::begin sar_switch xschem/sar_switch.tcl $ports

proc nor3 {name a b c out vdd vss wn wp why} {
    schgen::pfet ${name}pa $wp 0.15 1 ${name}_m1 $a $vdd $vdd $why
    schgen::pfet ${name}pb $wp 0.15 1 ${name}_m2 $b ${name}_m1 $vdd $why
    schgen::pfet ${name}pc $wp 0.15 1 $out $c ${name}_m2 $vdd $why
    schgen::nfet ${name}na $wn 0.15 1 $out $a $vss $vss $why
    schgen::nfet ${name}nb $wn 0.15 1 $out $b $vss $vss $why
    schgen::nfet ${name}nc $wn 0.15 1 $out $c $vss $vss $why
}

# ----------------------------------------------------------------------------
# One slice a bit
# ----------------------------------------------------------------------------

# A level switch closes only once the vcm gates read back open, and vcm
# closes only once both level gates read back open, so no two of vref, vcm
# and ground ever meet. The readbacks are taken one inverter after the gate
# that they watch.
foreach {bit units} $bits {
    set b $bit
    if {$units >= 8} {
        set wn 1.0
        set why "$units units, tau under 1 ns"
    } elseif {$units >= 4} {
        set wn 0.7
        set why "$units units, tau under 1 ns"
    } else {
        set wn 0.42
        set why "$units units, minimum"
    }
    set wp [expr {2 * $wn}]

    schgen::group "bit $b requests"
    schgen::inverter ihi$b dac_hi$b hi_b$b vdd vss 0.42 0.84 "first stage, gate load only"
    schgen::inverter ilo$b dac_lo$b lo_b$b vdd vss 0.42 0.84 "first stage, gate load only"
    schgen::nand2 gbusy$b hi_b$b lo_b$b busy$b vdd vss 0.42 0.84 "minimum logic"

    schgen::group "bit $b vcm gate"
    nor3 gvcm$b busy$b up_late$b down_late$b vcm_on$b vdd vss 0.42 1.26 "three in series, wider p"
    schgen::inverter ivcm$b vcm_on$b vcm_on_b$b vdd vss 0.42 0.84 "vcm p gate"
    schgen::inverter ilate$b vcm_on_b$b vcm_late$b vdd vss 0.42 0.84 "readback of the vcm gates"

    schgen::group "bit $b level gates"
    schgen::nor2 gup$b hi_b$b vcm_late$b up$b vdd vss 0.42 1.26 "minimum logic"
    schgen::inverter iup$b up$b up_b$b vdd vss 0.42 0.84 "vref p gate, p side"
    schgen::inverter iupl$b up_b$b up_late$b vdd vss 0.42 0.84 "readback of the up gates"
    schgen::nor2 gdown$b lo_b$b vcm_late$b down$b vdd vss 0.42 1.26 "minimum logic"
    schgen::inverter idown$b down$b down_b$b vdd vss 0.42 0.84 "vref p gate, n side"
    schgen::inverter idownl$b down_b$b down_late$b vdd vss 0.42 0.84 "readback of the down gates"

    schgen::group "bit $b switches"
    schgen::pfet srp$b $wp 0.15 1 bp_p$b up_b$b vref vdd $why
    schgen::nfet sgp$b $wn 0.15 1 bp_p$b down$b vss vss $why
    schgen::nfet scpn$b $wn 0.15 1 bp_p$b vcm_on$b vcm vss "$why, vcm through n and p"
    schgen::pfet scpp$b $wp 0.15 1 bp_p$b vcm_on_b$b vcm vdd "$why, vcm through n and p"
    schgen::pfet srn$b $wp 0.15 1 bp_n$b down_b$b vref vdd $why
    schgen::nfet sgn$b $wn 0.15 1 bp_n$b up$b vss vss $why
    schgen::nfet scnn$b $wn 0.15 1 bp_n$b vcm_on$b vcm vss "$why, vcm through n and p"
    schgen::pfet scnp$b $wp 0.15 1 bp_n$b vcm_on_b$b vcm vdd "$why, vcm through n and p"
}

schgen::finish xschem/sar_switch.sch
