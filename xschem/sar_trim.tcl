# ============================================================================
# sar_trim.tcl  writes the bridge trim bank schematic
# ============================================================================

source [file join [file dirname [info script]] schgen.tcl]

# Trim cell 1.65 um MIM, 6.5 fF at typical, about 0.13 LSB of the 32-code
# step per code near code 50. Bit k holds 2^k equal cells whose free plates
# are joined, so the schematic shows one device of 2^k cells per bit.
set cell 1.65

set ports {{inout vdd} {inout vss} {inout vref} {inout yp} {inout yn}}
for {set bit 6} {$bit >= 0} {incr bit -1} {
    lappend ports [list in trim$bit]
}
schgen::begin sar_trim xschem/sar_trim.tcl $ports

# ----------------------------------------------------------------------------
# Bit drivers
# ----------------------------------------------------------------------------

schgen::group "bit drivers"
for {set bit 6} {$bit >= 0} {incr bit -1} {
    schgen::inverter itrim$bit trim$bit trim_b$bit vdd vss 0.42 0.84 "static, gate load only"
}

# ----------------------------------------------------------------------------
# Cells of each side
# ----------------------------------------------------------------------------

# An on cell ties its free plate to vref through a PMOS, so an off one
# floats near vref and its free plate stays inside the n-well.
foreach side {p n} {
    schgen::group "trim cells, $side side"
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        set cells [expr {1 << $bit}]
        schgen::mim ct${side}$bit $cell $cell $cells y$side free_${side}$bit "$cells cells of 6.5 fF"
        schgen::pfet mt${side}$bit 0.42 0.15 1 free_${side}$bit trim_b$bit vref vdd "0.42 um slice a cell, DC only" $cells
    }
}

schgen::finish xschem/sar_trim.sch
