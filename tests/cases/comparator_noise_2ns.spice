* ============================================================================
* comparator_noise_2ns.spice  gm 0.2 mS into 10k on p and 10k on n, tint 2n
* ============================================================================

.subckt sar_comp vdd vss inp inn clk comp_en comp_out
xmodel   vdd vss inp inn clk comp_en comp_out side_p side_n out_p out_n reset
+        comparator_noise_model gm=0.2m rside_p=10k rside_n=10k tint=2n
.ends sar_comp
