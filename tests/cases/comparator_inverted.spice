* ============================================================================
* comparator_inverted.spice  comparator high when inn is above inp
* ============================================================================

.subckt sar_comp vdd vss inp inn clk comp_en comp_out
xideal   vdd vss inp inn clk comp_en comp_out comparator_ideal
+        rise=3n fall=5n sign=-1
.ends sar_comp
