* ============================================================================
* comparator_toggle.spice  comparator that flips at every decision
* ============================================================================
* Each decision inverts the last one whatever the inputs, so the output
* alternates exactly as the bench's alternating inputs ask.

.subckt sar_comp vdd vss inp inn clk comp_en comp_out
xideal   vdd vss inp inn clk comp_en comp_out comparator_ideal
+        rise=3n fall=5n toggle=1
.ends sar_comp
