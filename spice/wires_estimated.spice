* ============================================================================
* wires_estimated.spice  estimated wiring loads between the leaf cells
* ============================================================================
* Hand estimates for the schematic view, replaced by extraction once the
* core is drawn. Top plates and lower nodes run on met4 over their own
* units; bottom plates run on met2 from the switch bank.

.subckt sar_wires vss xp xn yp yn comp_out clk comp_en
+ bp_p9 bp_p8 bp_p7 bp_p6 bp_p5 bp_p4 bp_p3 bp_p2 bp_p1 bp_p0
+ bp_n9 bp_n8 bp_n7 bp_n6 bp_n5 bp_n4 bp_n3 bp_n2 bp_n1 bp_n0

* top plates and lower nodes
cxp      xp       vss  15f
cxn      xn       vss  15f
cyp      yp       vss  15f
cyn      yn       vss  15f

* comparator and clock routing
ccomp    comp_out vss  5f
cclk     clk      vss  10f
cen      comp_en  vss  5f

* bottom-plate bus, longer for the larger bits
cbp9     bp_p9    vss  12f
cbp8     bp_p8    vss  8f
cbp7     bp_p7    vss  6f
cbp6     bp_p6    vss  5f
cbp5     bp_p5    vss  16f
cbp4     bp_p4    vss  10f
cbp3     bp_p3    vss  7f
cbp2     bp_p2    vss  5f
cbp1     bp_p1    vss  5f
cbp0     bp_p0    vss  5f
cbn9     bp_n9    vss  12f
cbn8     bp_n8    vss  8f
cbn7     bp_n7    vss  6f
cbn6     bp_n6    vss  5f
cbn5     bp_n5    vss  16f
cbn4     bp_n4    vss  10f
cbn3     bp_n3    vss  7f
cbn2     bp_n2    vss  5f
cbn1     bp_n1    vss  5f
cbn0     bp_n0    vss  5f
.ends sar_wires
