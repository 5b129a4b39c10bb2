* ============================================================================
* comparator_memory_offset.spice  comparator with -2 mV offset and no memory
* ============================================================================

.subckt sar_comp vdd vss inp inn clk comp_en comp_out
xmodel   vdd vss inp inn clk comp_en comp_out comparator_memory_model
+        cshare_high=0.00000f cshare_low=0.00000f offset=-0.002 sign=1
.ends sar_comp
