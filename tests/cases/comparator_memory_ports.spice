* ============================================================================
* comparator_memory_ports.spice  comparator stand-in missing its enable port
* ============================================================================

.subckt sar_comp vdd vss inp inn clk comp_out
xmodel   vdd vss inp inn clk vdd comp_out comparator_memory_model
.ends sar_comp
