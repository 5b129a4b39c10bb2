* ============================================================================
* comparator_noise_deaf.spice  comparator whose integration nodes ignore the pins
* ============================================================================

.subckt sar_comp vdd vss inp inn clk comp_en comp_out
xmodel   vdd vss inp inn clk comp_en comp_out side_p side_n out_p out_n reset
+        comparator_noise_model gm=0 rside_p=10k rside_n=10k tint=1n
.ends sar_comp
