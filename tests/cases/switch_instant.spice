* ============================================================================
* switch_instant.spice  switches that settle within a nanosecond
* ============================================================================
* The trim bench reads the top plates from 10 ns after each move, so its
* known answers need moves that are complete by then.

.subckt sar_switch vdd vss vref vcm
+ dac_hi9 dac_hi8 dac_hi7 dac_hi6 dac_hi5 dac_hi4 dac_hi3 dac_hi2 dac_hi1 dac_hi0
+ dac_lo9 dac_lo8 dac_lo7 dac_lo6 dac_lo5 dac_lo4 dac_lo3 dac_lo2 dac_lo1 dac_lo0
+ bp_p9 bp_p8 bp_p7 bp_p6 bp_p5 bp_p4 bp_p3 bp_p2 bp_p1 bp_p0
+ bp_n9 bp_n8 bp_n7 bp_n6 bp_n5 bp_n4 bp_n3 bp_n2 bp_n1 bp_n0
xbit9    vdd vss vref vcm dac_hi9 dac_lo9 bp_p9 bp_n9 switch_slice
+        tau_up=0.1n tau_down=0.1n
xbit8    vdd vss vref vcm dac_hi8 dac_lo8 bp_p8 bp_n8 switch_slice
+        tau_up=0.1n tau_down=0.1n
xbit7    vdd vss vref vcm dac_hi7 dac_lo7 bp_p7 bp_n7 switch_slice
+        tau_up=0.1n tau_down=0.1n
xbit6    vdd vss vref vcm dac_hi6 dac_lo6 bp_p6 bp_n6 switch_slice
+        tau_up=0.1n tau_down=0.1n
xbit5    vdd vss vref vcm dac_hi5 dac_lo5 bp_p5 bp_n5 switch_slice
+        tau_up=0.1n tau_down=0.1n
xbit4    vdd vss vref vcm dac_hi4 dac_lo4 bp_p4 bp_n4 switch_slice
+        tau_up=0.1n tau_down=0.1n
xbit3    vdd vss vref vcm dac_hi3 dac_lo3 bp_p3 bp_n3 switch_slice
+        tau_up=0.1n tau_down=0.1n
xbit2    vdd vss vref vcm dac_hi2 dac_lo2 bp_p2 bp_n2 switch_slice
+        tau_up=0.1n tau_down=0.1n
xbit1    vdd vss vref vcm dac_hi1 dac_lo1 bp_p1 bp_n1 switch_slice
+        tau_up=0.1n tau_down=0.1n
xbit0    vdd vss vref vcm dac_hi0 dac_lo0 bp_p0 bp_n0 switch_slice
+        tau_up=0.1n tau_down=0.1n
.ends sar_switch
