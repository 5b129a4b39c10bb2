* ============================================================================
* comparator_load.spice  comparator as a plain input load
* ============================================================================

.subckt sar_comp vdd vss inp inn clk comp_en comp_out cin=25f
cinp     inp       vss  {cin}
cinn     inn       vss  {cin}
rout     comp_out  vss  10k
.ends sar_comp
