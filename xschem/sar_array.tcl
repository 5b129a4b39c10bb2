# ============================================================================
# sar_array.tcl  writes the split capacitor array schematic
# ============================================================================

source [file join [file dirname [info script]] schgen.tcl]

# Unit 4 um MIM, 34.4 fF at typical. The bridge is set from the bridge
# error that bench trim measures on the extracted core, and is larger than
# the unit, so it sets the array pitch. The kit draws MIM sides on a
# 0.01 um grid, and 0.01 um of one side moves the zero by about 0.4 codes,
# so the bridge is 0.01 um longer in x than in y to put the zero at code
# 45.5 at tt_1v80_27, where both ends keep their reach at ff_1v98_125 and
# the zero at the ss corners falls in the step into code 44.
set unit      4.0
set bridge    4.93
set bridge_l  4.92
set dummies   74

set ports {{inout vdd} {inout vss} {inout vcm} {inout xp} {inout xn} {inout yp} {inout yn}}
foreach side {p n} {
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        lappend ports [list inout bp_${side}$bit]
    }
}
lappend ports {in reset_lower} {in reset_top}
schgen::begin sar_array xschem/sar_array.tcl $ports

# ----------------------------------------------------------------------------
# Capacitors of each side
# ----------------------------------------------------------------------------

set upper {9 8 8 4 7 2 6 1}
set lower {5 16 4 8 3 4 2 2 1 1 0 1}
foreach side {p n} {
    schgen::group "upper segment, $side side"
    foreach {bit units} $upper {
        schgen::mim cu${side}$bit $unit $unit $units x$side bp_${side}$bit "$units units, [expr {$units * 32}] LSB"
    }
    schgen::mim cb$side $bridge $bridge_l 1 y$side x$side "bridge, bottom plate on X keeps Y clean"

    schgen::group "lower segment, $side side"
    foreach {bit units} $lower {
        if {$bit == 0} {
            set why "calibration unit, at vcm in conversion"
        } else {
            set why "$units units, $units LSB"
        }
        schgen::mim cl${side}$bit $unit $unit $units y$side bp_${side}$bit $why
    }
}

schgen::group "dummy ring"
schgen::mim cdummy $unit $unit $dummies vss vss "ring, middle rows and spare slots of the grid"

# ----------------------------------------------------------------------------
# Resets to vcm
# ----------------------------------------------------------------------------

# Two stacked long devices, because a single off NMOS at 125 C leaks
# about a nanoampere onto a 0.6 pF node at Vgs = 0 and moves it by 1 LSB
# within the ten comparisons.
schgen::group "reset drivers"
schgen::inverter ilower reset_lower lower_b vdd vss 0.42 0.84 "minimum, drives four gates"
schgen::inverter ilower2 lower_b lower_on vdd vss 0.42 0.84 "minimum, drives four gates"
schgen::inverter itop reset_top top_b vdd vss 0.42 0.84 "minimum, drives four gates"
schgen::inverter itop2 top_b top_on vdd vss 0.42 0.84 "minimum, drives four gates"

foreach side {p n} {
    schgen::group "resets, $side side"
    schgen::nfet mry${side}a 0.42 0.5 1 y$side lower_on ry${side} vss "stacked, 625 ns to settle, low leakage"
    schgen::nfet mry${side}b 0.42 0.5 1 ry${side} lower_on vcm vss "stacked, 625 ns to settle, low leakage"
    schgen::nfet mrx${side}a 0.42 0.5 1 x$side top_on rx${side} vss "stacked, calibration only, low leakage"
    schgen::nfet mrx${side}b 0.42 0.5 1 rx${side} top_on vcm vss "stacked, calibration only, low leakage"
}

schgen::finish xschem/sar_array.sch
