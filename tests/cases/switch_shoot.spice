* ============================================================================
* switch_shoot.spice  switches whose p vref switch closes 0.3 ns early
* ============================================================================
* Entering hi, the p vref switch closes 0.1 ns after the request and the vcm
* pair opens at 0.4 ns, so 1 mA flows from vref into vcm for 0.3 ns.

.subckt sar_switch vdd vss vref vcm
+ dac_hi9 dac_hi8 dac_hi7 dac_hi6 dac_hi5 dac_hi4 dac_hi3 dac_hi2 dac_hi1 dac_hi0
+ dac_lo9 dac_lo8 dac_lo7 dac_lo6 dac_lo5 dac_lo4 dac_lo3 dac_lo2 dac_lo1 dac_lo0
+ bp_p9 bp_p8 bp_p7 bp_p6 bp_p5 bp_p4 bp_p3 bp_p2 bp_p1 bp_p0
+ bp_n9 bp_n8 bp_n7 bp_n6 bp_n5 bp_n4 bp_n3 bp_n2 bp_n1 bp_n0
xbit9    vdd vss vref vcm dac_hi9 dac_lo9 bp_p9 bp_n9
+        mid9 mid_b9 high9 high_b9 low9 low_b9 switch_gate_slice
+        on_ref_p=0.1n off_cm=0.4n ishoot=1m
xbit8    vdd vss vref vcm dac_hi8 dac_lo8 bp_p8 bp_n8
+        mid8 mid_b8 high8 high_b8 low8 low_b8 switch_gate_slice
+        on_ref_p=0.1n off_cm=0.4n ishoot=1m
xbit7    vdd vss vref vcm dac_hi7 dac_lo7 bp_p7 bp_n7
+        mid7 mid_b7 high7 high_b7 low7 low_b7 switch_gate_slice
+        on_ref_p=0.1n off_cm=0.4n ishoot=1m
xbit6    vdd vss vref vcm dac_hi6 dac_lo6 bp_p6 bp_n6
+        mid6 mid_b6 high6 high_b6 low6 low_b6 switch_gate_slice
+        on_ref_p=0.1n off_cm=0.4n ishoot=1m
xbit5    vdd vss vref vcm dac_hi5 dac_lo5 bp_p5 bp_n5
+        mid5 mid_b5 high5 high_b5 low5 low_b5 switch_gate_slice
+        on_ref_p=0.1n off_cm=0.4n ishoot=1m
xbit4    vdd vss vref vcm dac_hi4 dac_lo4 bp_p4 bp_n4
+        mid4 mid_b4 high4 high_b4 low4 low_b4 switch_gate_slice
+        on_ref_p=0.1n off_cm=0.4n ishoot=1m
xbit3    vdd vss vref vcm dac_hi3 dac_lo3 bp_p3 bp_n3
+        mid3 mid_b3 high3 high_b3 low3 low_b3 switch_gate_slice
+        on_ref_p=0.1n off_cm=0.4n ishoot=1m
xbit2    vdd vss vref vcm dac_hi2 dac_lo2 bp_p2 bp_n2
+        mid2 mid_b2 high2 high_b2 low2 low_b2 switch_gate_slice
+        on_ref_p=0.1n off_cm=0.4n ishoot=1m
xbit1    vdd vss vref vcm dac_hi1 dac_lo1 bp_p1 bp_n1
+        mid1 mid_b1 high1 high_b1 low1 low_b1 switch_gate_slice
+        on_ref_p=0.1n off_cm=0.4n ishoot=1m
xbit0    vdd vss vref vcm dac_hi0 dac_lo0 bp_p0 bp_n0
+        mid0 mid_b0 high0 high_b0 low0 low_b0 switch_gate_slice
+        on_ref_p=0.1n off_cm=0.4n ishoot=1m
.ends sar_switch
