* ============================================================================
* comparator_memory_high.spice  memory 0.06 % after a high decision, 0.03 % after a low one
* ============================================================================
* cshare = alpha * 622.74 fF / (2 (1 - alpha)), 602.74 fF of bench MIM and
* 20 fF of comparator input on each plate

.subckt sar_comp vdd vss inp inn clk comp_en comp_out
xmodel   vdd vss inp inn clk comp_en comp_out comparator_memory_model
+        cshare_high=0.18693f cshare_low=0.09344f offset=0 sign=1
.ends sar_comp
