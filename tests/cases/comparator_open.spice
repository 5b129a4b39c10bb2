* ============================================================================
* comparator_open.spice  comparator that leaves comp_out undriven
* ============================================================================

.subckt sar_comp vdd vss inp inn clk comp_en comp_out
xideal   vdd vss inp inn clk comp_en latch_out comparator_ideal
+        rise=3n fall=5n
.ends sar_comp
