# ============================================================================
# sar_sample.tcl  writes the bootstrapped sampling switch pair
# ============================================================================

source [file join [file dirname [info script]] schgen.tcl]

schgen::begin sar_sample xschem/sar_sample.tcl {
    {inout vdd} {inout vss} {in vinp} {in vinn} {inout topp} {inout topn} {in sample}
}

# ----------------------------------------------------------------------------
# Phase drivers
# ----------------------------------------------------------------------------

schgen::group "phase drivers"
schgen::inverter ihold sample hold vdd vss 0.42 0.84 "input stage, high while holding"
schgen::inverter itrack hold track vdd vss 0.42 0.84 "high while tracking"
schgen::inverter idelay track track_b vdd vss 0.42 0.42 "delays the boost bottom release"
schgen::mim cdelay 4 4 1 track_b vss "sets that delay"
schgen::inverter ilate track_b track_late vdd vss 0.42 0.84 "squares the delayed edge"
schgen::nand2 iground track_late track ground vdd vss 0.42 0.84 "high in hold and until the gate is boosted"
schgen::inverter iclamp track_late clamp vdd vss 0.42 0.84 "like ground, but rises once the bottom plates are down"

# ----------------------------------------------------------------------------
# Bootstrap, one per side
# ----------------------------------------------------------------------------

foreach side {p n} {
    set gate gate_$side
    set boost boost_$side
    set bottom bottom_$side
    set control control_$side
    set input vin$side
    set top top$side

    schgen::group "$side-side bootstrap"
    schgen::nfet msample_$side 3.0 0.15 1 $top $gate $input vss "500 ohm at a 1.1 V pin, ss cold"
    schgen::mim cboot_$side 8 8 1 $boost $bottom "holds vdd, ten times the switched gates"
    schgen::pfet mcharge_$side 1.0 0.15 1 $boost $gate vdd $boost "recharges the boost cap in hold"
    schgen::pfet mconnect_$side 2.0 0.15 1 $gate $control $boost $boost "boost top plate to the gate"
    schgen::nfet minput_$side 0.42 2.0 1 $bottom $gate $input vss "slow bottom plate rise, so the top plate keeps up"
    schgen::nfet mbottom_$side 0.42 0.5 1 $bottom ground vss vss "lowers the bottom plate slowly, so the gate keeps up"
    schgen::nfet mclamp_$side 1.0 0.15 1 $bottom clamp vss vss "holds the bottom plate through the gate boost"
    schgen::nfet mfollow_$side 0.42 0.15 1 $control $gate $bottom vss "keeps the connect gate at the input"
    schgen::mim cslow_$side 4 4 1 $control $bottom "spreads the charge sharing over a nanosecond"
    schgen::nfet mstart_$side 0.42 0.15 1 $control track $bottom vss "turns the connect switch on"
    schgen::pfet mrelease_$side 0.42 0.5 1 $control $gate vdd vdd "turns the connect switch off once the gate is low"
    schgen::nfet mcascode_$side 1.0 0.15 1 $gate vdd middle_$side vss "keeps the boosted gate off the pull-down"
    schgen::pfet mlift_$side 0.42 0.15 1 middle_$side ground vdd vdd "parks the cascode source at vdd once the gate is boosted"
    schgen::nfet mdischarge_$side 1.0 0.15 1 middle_$side hold $bottom vss "pulls the gate down to the bottom plate"
}

schgen::finish xschem/sar_sample.sch
