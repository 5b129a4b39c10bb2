* ============================================================================
* comparator_ideal.spice  ideal comparator with set edge delays
* ============================================================================

.subckt comparator_ideal vdd vss inp inn clk comp_en comp_out
+ cin=25f isupply=7.5u ienable=0 rise=3n fall=5n sign=1 toggle=0
+ rise_slow=3n rise_from=0 rise_to=0 fall_slow=5n fall_from=0 fall_to=0

* input load and supply
cinp     inp       vss  {cin}
cinn     inn       vss  {cin}
bsupply  vdd       vss  i = {isupply} + {ienable} * v(enabled, vss)

* levels
bclock   sampled   vss  v = 0.5 * (1 + tanh((0.5 * v(vdd, vss) - v(clk, vss)) / 5m))
benable  enabled   vss  v = 0.5 * (1 + tanh((v(comp_en, vss) - 0.5 * v(vdd, vss)) / 5m))
bdecide  decision  vss  v = {toggle} > 0.5 ? 1 - v(slave, vss) : 0.5 * (1 + tanh({sign} * v(inp, inn) / 10u))

* Master tracks while clk is high and the slave takes it while clk is low.
* Both have 1 ps poles, so the state moves on the mid-supply crossing of clk.
bmaster  vss master i = (1 - v(sampled, vss)) * (v(decision, vss) - v(master, vss))
cmaster  master    vss  1p
bslave   vss slave  i = v(sampled, vss) * v(enabled, vss) * (v(master, vss) - v(slave, vss))
cslave   slave     vss  1p
rslave   slave     vss  1e12

* delay lines, each matched at its far end
bstate   state     vss  v = v(slave, vss)
trise    state vss rise_out      vss z0=1k td={rise}
rrise    rise_out      vss 1k
tfall    state vss fall_out      vss z0=1k td={fall}
rfall    fall_out      vss 1k
trslow   state vss rise_slow_out vss z0=1k td={rise_slow}
rrslow   rise_slow_out vss 1k
tfslow   state vss fall_slow_out vss z0=1k td={fall_slow}
rfslow   fall_slow_out vss 1k

* slow decisions inside their windows
brpath   rise_path vss  v = (time >= {rise_from} && time < {rise_to}) ? v(rise_slow_out, vss) : v(rise_out, vss)
bfpath   fall_path vss  v = (time >= {fall_from} && time < {fall_to}) ? v(fall_slow_out, vss) : v(fall_out, vss)

* output, the earlier line making the faster edge
bout     comp_out  vss  v = v(vdd, vss) * ({rise} < {fall} ? max(v(rise_path, vss), v(fall_path, vss)) : min(v(rise_path, vss), v(fall_path, vss)))
.ends comparator_ideal
