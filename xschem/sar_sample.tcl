# ============================================================================
# sar_sample.tcl  writes the bootstrapped sampling switch pair
# ============================================================================

source [file join [file dirname [info script]] schgen.tcl]

# Inverter with a long pull-down, slow to fall and quick to rise
proc slow_fall_inverter {name in out length why} {
    schgen::pfet ${name}p 0.42 0.15 1 $out $in vdd vdd $why
    schgen::nfet ${name}n 0.42 $length 1 $out $in vss vss $why
}

schgen::begin sar_sample xschem/sar_sample.tcl {
    {inout vdd} {inout vss} {in vinp} {in vinn} {inout topp} {inout topn} {in sample}
}

# ----------------------------------------------------------------------------
# Phase drivers
# ----------------------------------------------------------------------------

schgen::group "phase drivers"
schgen::inverter ihold sample hold vdd vss 0.42 0.42 "input stage, high while holding"
schgen::inverter itrack hold track vdd vss 0.42 0.84 "high while tracking"
slow_fall_inverter idelay track track_b 1.0 "delays the boost bottom release"
schgen::mim cdelay 8 8 1 track_b vss "sets that delay"
schgen::inverter ilate track_b track_late vdd vss 0.42 0.84 "squares the delayed edge"
schgen::nand2 iground track_late track ground vdd vss 0.42 0.84 "high in hold and until the gate is boosted"
foreach net {hold ground} {
    schgen::mim csteady_$net 2 2 1 $net vss "absorbs the edge kick of the nets above"
}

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
    schgen::pfet mcharge_$side 1.0 0.25 1 $boost $gate vdd $boost "recharges the boost cap in hold"
    schgen::pfet mconnect_$side 5.0 0.25 1 $gate $control $boost $boost "boost top plate to the gate"
    schgen::nfet minput_$side 0.42 2.0 1 $bottom $gate $input vss "slow bottom plate rise, so the top plate keeps up"
    schgen::nfet mbottom_$side 1.0 0.15 1 $bottom ground vss vss "boost bottom plate to ground in hold"
    schgen::nfet mfollow_$side 0.42 0.15 1 $control $gate $bottom vss "keeps the connect gate at the input"
    schgen::mim cslow_$side 4 4 1 $control vss "spreads the charge sharing over a nanosecond"
    schgen::nfet mstart_$side 0.42 1.0 1 $control track start_$side vss "turns the connect switch on slowly"
    schgen::nfet mwindow_$side 0.42 0.15 1 start_$side ground vss vss "only until the bottom plate is released"
    schgen::pfet mrelease_$side 0.42 0.5 1 $control $gate vdd vdd "turns the connect switch off once the gate is low"
    schgen::nfet mcascode_$side 1.0 0.15 1 $gate vdd middle_$side vss "keeps the boosted gate off the pull-down"
    schgen::pfet mlift_$side 1.0 0.25 1 middle_$side hold vdd vdd "parks the cascode source at vdd"
    schgen::nfet mdischarge_$side 0.7 0.15 1 middle_$side hold $bottom vss "pulls the gate down to the bottom plate"
}

schgen::finish xschem/sar_sample.sch
