* ============================================================================
* wires_estimated.spice  estimated wiring loads outside the drawn core
* ============================================================================
* Hand estimates for the wires that no layout holds yet. The top plates,
* lower nodes and the bottom-plate bus inside the core come from the
* extraction of sar_array and sar_trim. What is left of each bottom plate is
* about 25 um of met2 from the switch bank to the edge of the array.

.subckt sar_wires vss xp xn yp yn comp_out clk comp_en
+ bp_p9 bp_p8 bp_p7 bp_p6 bp_p5 bp_p4 bp_p3 bp_p2 bp_p1 bp_p0
+ bp_n9 bp_n8 bp_n7 bp_n6 bp_n5 bp_n4 bp_n3 bp_n2 bp_n1 bp_n0

* top plates from the array edge to the sampling switch and comparator
cxp      xp       vss  5f
cxn      xn       vss  5f

* comparator and clock routing
ccomp    comp_out vss  5f
cclk     clk      vss  10f
cen      comp_en  vss  5f

* bottom plates, switch bank to array edge
cbp9     bp_p9    vss  4f
cbp8     bp_p8    vss  4f
cbp7     bp_p7    vss  4f
cbp6     bp_p6    vss  4f
cbp5     bp_p5    vss  4f
cbp4     bp_p4    vss  4f
cbp3     bp_p3    vss  4f
cbp2     bp_p2    vss  4f
cbp1     bp_p1    vss  4f
cbp0     bp_p0    vss  4f
cbn9     bp_n9    vss  4f
cbn8     bp_n8    vss  4f
cbn7     bp_n7    vss  4f
cbn6     bp_n6    vss  4f
cbn5     bp_n5    vss  4f
cbn4     bp_n4    vss  4f
cbn3     bp_n3    vss  4f
cbn2     bp_n2    vss  4f
cbn1     bp_n1    vss  4f
cbn0     bp_n0    vss  4f
.ends sar_wires
