* ============================================================================
* comparator_noise_model.spice  linear comparator with resistor noise
* ============================================================================
* Each integration node is gm times its input pin into a resistor to vss,
* and the resistors are the only noise. out_p rises through vdd/4 about tint
* after reset falls, from an RC of tint / ln 2 behind a 1 mV wide threshold.
* The internal nets are ports, so that a wrapper names them as the bench
* probes them.

.subckt comparator_noise_model vdd vss inp inn clk comp_en comp_out
+ side_p side_n out_p out_n reset
+ gm=0.2m rside_p=10k rside_n=10k tint=1n

* reset, low while clk is low and comp_en high
bevaluate evaluate vss  v = 0.25 * (1 - tanh((v(clk, vss) - 0.5 * v(vdd, vss)) / 5m)) * (1 + tanh((v(comp_en, vss) - 0.5 * v(vdd, vss)) / 5m))
breset   reset     vss  v = v(vdd, vss) * (1 - v(evaluate, vss))

* integration nodes
gside_p  side_p    vss  inp vss {gm}
gside_n  side_n    vss  inn vss {gm}
rside_p  side_p    vss  {rside_p}
rside_n  side_n    vss  {rside_n}

* decision
rdelay   evaluate  delayed 1k
cdelay   delayed   vss  {tint / ln(2) / 1k}
bout_p   drive_p   vss  v = 0.5 * v(vdd, vss) * (1 + tanh((v(delayed, vss) - 0.5) / 1m))
rout_p   drive_p   out_p 1k
rout_n   out_n     vss  1k
bout     comp_out  vss  v = v(out_p, vss)
.ends comparator_noise_model
