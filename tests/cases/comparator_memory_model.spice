* ============================================================================
* comparator_memory_model.spice  ideal comparator with charge-sharing memory
* ============================================================================
* While the comparator evaluates, a capacitor that was shorted during reset
* sits across the plates, chosen by the sign of the input. Each evaluation
* therefore leaves the fraction alpha = 2 cshare / (cplate + 2 cshare) of
* the differential plate voltage behind, where cplate is the whole plate
* capacitance. offset is added to inp ahead of the decision.

.subckt comparator_memory_model vdd vss inp inn clk comp_en comp_out
+ cshare_high=0 cshare_low=0 offset=0 sign=1 cin=20f

* decision
voffset  shifted   inp  {offset}
xideal   vdd vss shifted inn clk comp_en comp_out comparator_ideal cin={cin} sign={sign}

* evaluation, the same sharp levels as the comparator
bevaluate evaluate vss  v = 0.25 * (1 - tanh((v(clk, vss) - 0.5 * v(vdd, vss)) / 5m)) * (1 + tanh((v(comp_en, vss) - 0.5 * v(vdd, vss)) / 5m))
bhigh    use_high  vss  v = v(evaluate, vss) * (v(inp, inn) > 0 ? 1 : 0)
blow     use_low   vss  v = v(evaluate, vss) * (v(inp, inn) > 0 ? 0 : 1)
bclear   clear     vss  v = 1 - v(evaluate, vss)

* sharing capacitors
sconnect_hp inp  share_hp use_high vss share_switch
sconnect_hn inn  share_hn use_high vss share_switch
sclear_h    share_hp share_hn clear vss share_switch
cshare_h    share_hp share_hn {cshare_high}
sconnect_lp inp  share_lp use_low vss share_switch
sconnect_ln inn  share_ln use_low vss share_switch
sclear_l    share_lp share_ln clear vss share_switch
cshare_l    share_lp share_ln {cshare_low}
rhold_hp    share_hp vss 1e12
rhold_hn    share_hn vss 1e12
rhold_lp    share_lp vss 1e12
rhold_ln    share_ln vss 1e12
.model share_switch sw vt=0.5 vh=0 ron=1 roff=1e14
.ends comparator_memory_model
