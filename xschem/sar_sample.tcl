# ============================================================================
# sar_sample.tcl  writes the bootstrapped sampling switch pair
# ============================================================================

source [file join [file dirname [info script]] schgen.tcl]

# Inverter with a long pull-down, slow to fall and quick to rise
proc slow_fall_inverter {name in out length why} {
    schgen::pfet ${name}p 0.42 0.15 1 $out $in vdd vdd $why
    schgen::nfet ${name}n 0.42 $length 1 $out $in vss vss $why
}

# The same with the long device as a static series pull-down, so that the
# channel charge of the switching device stays off the output
proc starved_inverter {name in out length why} {
    schgen::pfet ${name}p 0.42 0.15 1 $out $in vdd vdd $why
    schgen::nfet ${name}s 0.42 $length 1 $out vdd ${name}_mid vss $why
    schgen::nfet ${name}n 0.42 0.15 1 ${name}_mid $in vss vss $why
}

schgen::begin sar_sample xschem/sar_sample.tcl {
    {inout vdd} {inout vss} {in vinp} {in vinn} {inout topp} {inout topn} {in sample}
}

# ----------------------------------------------------------------------------
# Phase drivers
# ----------------------------------------------------------------------------

# ground holds both boost bottom plates low through the hold and for a few
# nanoseconds into tracking, while the gates take their charge from the boost
# caps. It rises at once when sample falls.
schgen::group "phase drivers"
starved_inverter ihold sample hold 1.0 "input stage, slow fall so that hold does not kick the gates below ground"
schgen::inverter itrack hold track vdd vss 0.42 0.84 "high while tracking"
slow_fall_inverter idelay track track_b 1.0 "delays the bottom plate release"
schgen::mim cdelay 8 8 1 track_b vss "sets that delay"
schgen::inverter ilate track_b track_late vdd vss 0.42 0.84 "squares the delayed edge"
schgen::nand2 iground track_late track ground vdd vss 0.42 0.84 "high in hold and until the gates are boosted"
schgen::mim csteady_hold 4 4 1 hold vss "slows the hold edges, which couple into the gates"
schgen::mim csteady_ground 2 2 1 ground vss "absorbs coupled edges"

# ----------------------------------------------------------------------------
# Bootstrap, one per side
# ----------------------------------------------------------------------------

# The gate is discharged into the boost bottom plate rather than ground, so
# that the cascode never holds more than the boost voltage, and the bottom
# plate falls slowly enough for the gate to follow it through mconnect. On the
# way back the bottom plate rises slowly, so that the top plate keeps up with
# the gate. Every gate-source, gate-drain and drain-source pair then stays
# within vdd, as bench/sample.sp measures.
foreach side {p n} {
    set gate gate_$side
    set boost boost_$side
    set bottom bottom_$side
    set control control_$side
    set middle middle_$side
    set input vin$side
    set top top$side

    schgen::group "$side-side bootstrap"
    schgen::nfet msample_$side 3.0 0.15 1 $top $gate $input vss "400 to 630 ohm at a 1.1 V pin"
    schgen::mim cboot_$side 8 8 1 $boost $bottom "holds vdd, of which 93 % reaches the gate"
    schgen::pfet mcharge_$side 1.0 0.25 1 $boost $gate vdd $boost "recharges the boost cap in hold, long for low hot leakage"
    schgen::pfet mconnect_$side 5.0 0.25 1 $gate $control $boost $boost "boost to gate, wide so the gate follows the boost down"
    schgen::nfet minput_$side 0.42 2.0 1 $bottom $gate $input vss "slow bottom plate rise, so the top plate keeps up"
    schgen::nfet mbottom_$side 0.6 0.15 1 $bottom ground vss vss "bottom plate to ground, slow enough for the gate to follow"
    schgen::nfet mfollow_$side 0.42 0.15 1 $control $gate $bottom vss "keeps the connect gate at the input while tracking"
    schgen::mim cslow_$side 5.66 5.66 1 $control vss "spreads the charge sharing over a nanosecond"
    schgen::nfet mstart_$side 0.42 1.0 1 $control track start_$side vss "turns the connect switch on slowly"
    schgen::nfet mwindow_$side 0.42 0.15 1 start_$side ground vss vss "only until the bottom plate is released"
    schgen::pfet mrelease_$side 0.42 0.5 1 $control $gate vdd vdd "turns the connect switch off once the gate is low"
    schgen::nfet mcascode_$side 1.0 0.15 1 $gate vdd $middle vss "keeps the boosted gate off the pull-down"
    schgen::pfet mlift_$side 1.0 0.25 1 $middle hold vdd vdd "parks the cascode source at vdd while tracking"
    schgen::nfet mdischarge_$side 0.7 0.15 1 $middle hold $bottom vss "pulls the gate down to the bottom plate"
}

schgen::finish xschem/sar_sample.sch
