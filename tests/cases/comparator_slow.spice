* ============================================================================
* comparator_slow.spice  comparator with one slow decision of each edge
* ============================================================================
* The windows are global parameters set in the testbench header
* (slow_rise_from, slow_rise_to, slow_fall_from, slow_fall_to), so one cell
* serves every position of the slow decision.

.subckt sar_comp vdd vss inp inn clk comp_en comp_out
xideal   vdd vss inp inn clk comp_en comp_out comparator_ideal
+        rise=3n fall=5n rise_slow=4.5n fall_slow=6.5n
+        rise_from={slow_rise_from} rise_to={slow_rise_to}
+        fall_from={slow_fall_from} fall_to={slow_fall_to}
.ends sar_comp
