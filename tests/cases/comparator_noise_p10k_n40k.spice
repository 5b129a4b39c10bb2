* ============================================================================
* comparator_noise_p10k_n40k.spice  gm 0.2 mS into 10k on p and 40k on n, tint 1n
* ============================================================================

.subckt sar_comp vdd vss inp inn clk comp_en comp_out
xmodel   vdd vss inp inn clk comp_en comp_out side_p side_n out_p out_n reset
+        comparator_noise_model gm=0.2m rside_p=10k rside_n=40k tint=1n
.ends sar_comp
