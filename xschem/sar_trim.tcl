# ============================================================================
# sar_trim.tcl  writes the bridge trim bank schematic
# ============================================================================

source [file join [file dirname [info script]] schgen.tcl]

# Trim cell 1.84 um MIM, 7.9 fF at typical, the size at which both ends of
# the trim reach 4 sigma of offset plus 1 LSB at ff_1v98_125 on the
# extracted core (0.07 and 0.09 LSB to spare). The step at the zero is then
# 0.146 LSB at tt_1v80_27 and 0.142 LSB at the ss corners (bench trim). Bit
# k holds 2^k equal cells
# whose free plates are joined, so the schematic shows one device of 2^k
# cells per bit. Its tie is one device of 2^k slices of tie_w, drawn as
# fingers of at most finger_slices slices.
#
# Each free plate also carries about 0.9 fF of bar, via stack and drain that
# does not grow with the bit, which cost bit 0 about 11 % and bits 1 to 3 1
# to 3 % of their weight a cell on the extracted core. Their cells are drawn
# larger until bench trim shows the steps even.
set cell           1.84
set cell_bit3      1.85
set cell_bit2      1.86
set cell_bit1      1.90
set cell_bit0      1.97
set tie_w          0.42
set tie_l          0.15
set finger_slices  16

set ports {{inout vdd} {inout vss} {inout vcm} {inout yp} {inout yn} {in reset_lower}}
for {set bit 6} {$bit >= 0} {incr bit -1} {
    lappend ports [list in trim$bit]
}
schgen::begin sar_trim xschem/sar_trim.tcl $ports

# ----------------------------------------------------------------------------
# Bit drivers
# ----------------------------------------------------------------------------

# tie is high while reset_lower is high or the bit is on
schgen::group "bit drivers"
schgen::inverter ilower reset_lower lower_b vdd vss 0.42 0.84 "input stage"
for {set bit 6} {$bit >= 0} {incr bit -1} {
    schgen::inverter itrim$bit trim$bit trim_b$bit vdd vss 0.42 0.84 "input stage"
    schgen::nand2 itie$bit trim_b$bit lower_b tie$bit vdd vss 0.42 0.84 "gate load only, static in conversion"
}

# ----------------------------------------------------------------------------
# Cells of each side
# ----------------------------------------------------------------------------

# Every free plate is tied to vcm while reset_lower is high, and an on cell
# stays tied. An off cell is released with Y and follows it through its own
# capacitor. The tie is an NMOS alone, because a PMOS passing 0.6 V barely
# conducts and its junction would only load the off cells.
foreach side {p n} {
    schgen::group "trim cells, $side side"
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        set cells [expr {1 << $bit}]
        set size [expr {$bit < 4 ? [set cell_bit$bit] : $cell}]
        schgen::mim ct${side}$bit $size $size $cells y$side free_${side}$bit \
            [expr {$bit < 4 ? "$cells cells, larger for the fixed free-plate wiring" : "$cells cells of the trim step"}]
        set fingers [expr {max(1, $cells / $finger_slices)}]
        set width [expr {$cells * $tie_w / $fingers}]
        schgen::nfet mt${side}$bit $width $tie_l 1 free_${side}$bit tie$bit vcm vss \
            "$fingers x $width um, Ron C of the bit that of one 0.42 um slice and one cell" $fingers
    }
}

schgen::finish xschem/sar_trim.sch
