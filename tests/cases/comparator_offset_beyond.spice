* ============================================================================
* comparator_offset_beyond.spice  ideal comparator with a -20 mV offset
* ============================================================================

.subckt sar_comp vdd vss inp inn clk comp_en comp_out
voffset  inp shifted dc -20m
xideal   vdd vss shifted inn clk comp_en comp_out comparator_ideal
+        rise=3n fall=5n cin=25f isupply=1u
.ends sar_comp
