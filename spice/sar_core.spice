* ============================================================================
* sar_core.spice  analog top of the converter
* ============================================================================

.include wires_estimated.spice

.subckt sar_core vdd vss vinp vinn vref vcm clk comp_out
+ sample reset_lower reset_top comp_en
+ dac_hi9 dac_hi8 dac_hi7 dac_hi6 dac_hi5 dac_hi4 dac_hi3 dac_hi2 dac_hi1 dac_hi0
+ dac_lo9 dac_lo8 dac_lo7 dac_lo6 dac_lo5 dac_lo4 dac_lo3 dac_lo2 dac_lo1 dac_lo0
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0

* sampling and array
xsample  vdd vss vinp vinn xp xn sample sar_sample
xarray   vdd vss vcm xp xn yp yn
+        bp_p9 bp_p8 bp_p7 bp_p6 bp_p5 bp_p4 bp_p3 bp_p2 bp_p1 bp_p0
+        bp_n9 bp_n8 bp_n7 bp_n6 bp_n5 bp_n4 bp_n3 bp_n2 bp_n1 bp_n0
+        reset_lower reset_top sar_array
xtrim    vdd vss vcm yp yn reset_lower trim6 trim5 trim4 trim3 trim2 trim1 trim0 sar_trim

* bottom-plate switches
xswitch  vdd vss vref vcm
+        dac_hi9 dac_hi8 dac_hi7 dac_hi6 dac_hi5 dac_hi4 dac_hi3 dac_hi2 dac_hi1 dac_hi0
+        dac_lo9 dac_lo8 dac_lo7 dac_lo6 dac_lo5 dac_lo4 dac_lo3 dac_lo2 dac_lo1 dac_lo0
+        bp_p9 bp_p8 bp_p7 bp_p6 bp_p5 bp_p4 bp_p3 bp_p2 bp_p1 bp_p0
+        bp_n9 bp_n8 bp_n7 bp_n6 bp_n5 bp_n4 bp_n3 bp_n2 bp_n1 bp_n0 sar_switch

* comparator
xcomp    vdd vss xp xn clk comp_en comp_out sar_comp

* reference decoupling, 4.06 pF each
xcref    vref vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=5 m=5
xccm     vcm  vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=5 m=5

* wiring
xwires   vss xp xn yp yn comp_out clk comp_en
+        bp_p9 bp_p8 bp_p7 bp_p6 bp_p5 bp_p4 bp_p3 bp_p2 bp_p1 bp_p0
+        bp_n9 bp_n8 bp_n7 bp_n6 bp_n5 bp_n4 bp_n3 bp_n2 bp_n1 bp_n0 sar_wires
.ends sar_core
