* ============================================================================
* comparator_rise5_fall3.spice  comparator rising in 5 ns, falling in 3 ns
* ============================================================================

.subckt sar_comp vdd vss inp inn clk comp_en comp_out
xideal   vdd vss inp inn clk comp_en comp_out comparator_ideal
+        rise=5n fall=3n cin=18f isupply=11u ienable=8u
.ends sar_comp
