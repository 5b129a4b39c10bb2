* ============================================================================
* comparator_rise3_fall5.spice  comparator rising in 3 ns, falling in 5 ns
* ============================================================================

.subckt sar_comp vdd vss inp inn clk comp_en comp_out
xideal   vdd vss inp inn clk comp_en comp_out comparator_ideal
+        rise=3n fall=5n cin=25f isupply=7.5u
.ends sar_comp
