comparator decision time, input load and supply current
* ============================================================================
* comparator.sp  comparator decision time and input load
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and device
* ----------------------------------------------------------------------------

vsupply vdd 0 {vdd}

xdut vdd 0 pin_p pin_n clk comp_en comp_out sar_comp
cload comp_out 0 5f

* ----------------------------------------------------------------------------
* Clock and enable
* ----------------------------------------------------------------------------

* clk starts high, so the operating point is the reset state
vclock clock_source 0 pulse({vdd} 0 62n 1n 1n 61.5n 125n)
rclock clock_source clk 50

* Enabled in cycles 5 to 14 of every 16, changing 5 ns after the rising edge
venable enable_source 0 pulse(0 {vdd} 630n 1n 1n 1249n 2000n)
renable enable_source comp_en 50

* ----------------------------------------------------------------------------
* Top plates
* ----------------------------------------------------------------------------

* The differential input is -1 mV up to cycle 20 and then changes sign every
* second cycle, +1 mV in cycles 21 and 22 and -1 mV in 23 and 24, 5 ns after
* the rising edge. Only the first decision of each pair moves comp_out, and
* an output that merely toggles misses a whole cycle.
vplate_p source_p 0 pulse({vcm-0.5m} {vcm+0.5m} 2630n 1n 1n 249n 500n) ac 1
vplate_n source_n 0 pulse({vcm+0.5m} {vcm-0.5m} 2630n 1n 1n 249n 500n)

* 10 kohm leaves the plate nearly floating over a decision, as in conversion,
* and still settles the 2 mV step to under 1 uV within the high phase.
rplate_p source_p plate_p 10k
rplate_n source_n plate_n 10k
xarray_p plate_p 0 sky130_fd_pr__cap_mim_m3_1 w=17.35 l=17.35 mult=1
xarray_n plate_n 0 sky130_fd_pr__cap_mim_m3_1 w=17.35 l=17.35 mult=1

* input current probes
vsense_p plate_p pin_p 0
vsense_n plate_n pin_n 0

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

.control
save clk comp_out pin_p pin_n i(vsupply) i(vsense_p) i(vsense_n) vdd

* The input capacitance is taken from .ac at the reset operating point (clk
* high, comp_en low), the state in which the comparator loads the array while
* it samples and settles.
op
ac lin 1 1meg 1meg
let cin_ff = 1e15 * imag(i(vsense_p) / v(pin_p)) / (2 * pi * 1e6)
print cin_ff

* The first of two 16-cycle frames leaves comp_out low, and the decisions of
* the second are measured. A 1 mV decision was lost at the default reltol of
* 1e-3, which allows errors near 0.6 mV on the plates. The run ends at 3900 ns
* because ngspice stopped with too small a timestep at the clock edge at
* 3999.5 ns.
option reltol=1e-5
tran 0.1n 3900n 0 0.05n

meas tran supply_level find v(vdd) at=10n
let half = supply_level / 2

* first decisions of the pairs
meas tran rise_21 trig v(clk) val=$&half fall=1 td=2685n targ v(comp_out) val=$&half rise=1 td=2685n
meas tran fall_23 trig v(clk) val=$&half fall=1 td=2935n targ v(comp_out) val=$&half fall=1 td=2935n
meas tran rise_25 trig v(clk) val=$&half fall=1 td=3185n targ v(comp_out) val=$&half rise=1 td=3185n
meas tran fall_27 trig v(clk) val=$&half fall=1 td=3435n targ v(comp_out) val=$&half fall=1 td=3435n
meas tran rise_29 trig v(clk) val=$&half fall=1 td=3685n targ v(comp_out) val=$&half rise=1 td=3685n

* supply over 16 whole periods, cycles 15 to 30, enabled in 10
meas tran supply_average avg i(vsupply) from=1875n to=3875n

* worst of each edge
let rise_first = (rise_21 gt rise_25) ? rise_21 : rise_25
let rise_worst = (rise_first gt rise_29) ? rise_first : rise_29
let fall_worst = (fall_23 gt fall_27) ? fall_23 : fall_27

let resolve_rise_ns = 1e9 * rise_worst
let resolve_fall_ns = 1e9 * fall_worst
let resolve_ns = (resolve_rise_ns gt resolve_fall_ns) ? resolve_rise_ns : resolve_fall_ns
let supply_ua = -1e6 * supply_average

print resolve_rise_ns
print resolve_fall_ns
print resolve_ns
print supply_ua
.endc

.end
