comparator input-referred noise, estimate from .noise
* ============================================================================
* comparator_noise.sp  comparator input-referred noise estimate
* ============================================================================
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so this figure is an estimate from .noise. The comparator is
* linearised at a point of its integration phase, and the input-referred
* density is weighted by the sinc^2 window of an integration lasting tint.
* tint runs from the end of reset until the outputs reach vdd/4, near the nfet
* threshold, where regeneration takes over. Frequencies below 100 kHz act as
* offset over a conversion and are left out.

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

vsupply vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Noise instance
* ----------------------------------------------------------------------------

xdut vdd 0 pin_p pin_n clk comp_en comp_out sar_comp
cload comp_out 0 5f

* evaluation, clk low and comp_en high
vclock clock_source 0 0
rclock clock_source clk 50
venable enable_source 0 {vdd}
renable enable_source comp_en 50

* The pins are driven directly, so that the density is referred to the top
* plates themselves and the sampled kT/C, budgeted apart, stays out.
vcommon pin_n 0 {vcm}
vdifference pin_p pin_n 0 ac 1

* The inductors hold the integration nodes at vdd/4 and the outputs at ground
* for the operating point, and are open at the frequencies that count.
vhold hold 0 {vdd/4}
lhold_p hold xdut.side_p 1
lhold_n hold xdut.side_n 1
lclear_p xdut.out_p 0 1
lclear_n xdut.out_n 0 1

* ----------------------------------------------------------------------------
* Timing instance
* ----------------------------------------------------------------------------

xtiming vdd 0 timing_p timing_n timing_clk timing_en timing_out sar_comp
ctiming timing_out 0 5f

vtiming_clock timing_clock_source 0 pulse({vdd} 0 62n 1n 1n 61.5n 125n)
rtiming_clock timing_clock_source timing_clk 50
vtiming_enable timing_enable_source 0 pulse(0 {vdd} 5n 1n 1n 100n 200n)
rtiming_enable timing_enable_source timing_en 50

vtiming_p timing_source_p 0 {vcm+0.5m}
vtiming_n timing_source_n 0 {vcm-0.5m}
rtiming_p timing_source_p timing_p 1k
rtiming_n timing_source_n timing_n 1k
xtiming_array_p timing_p 0 sky130_fd_pr__cap_mim_m3_1 w=17.35 l=17.35 mult=1
xtiming_array_n timing_n 0 sky130_fd_pr__cap_mim_m3_1 w=17.35 l=17.35 mult=1

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

.control

* integration time of the first evaluation, 1 mV
option reltol=1e-5
tran 0.01n 80n 0 0.01n
meas tran supply_level find v(vdd) at=1n
let half = supply_level / 2
let quarter = supply_level / 4
meas tran tint trig v(xtiming.reset) val=$&half fall=1 targ v(xtiming.out_p) val=$&quarter rise=1
set tint_value = "$&tint"

* density at the integration point, weighted by the window
noise v(xdut.side_p, xdut.side_n) vdifference dec 20 100k 100g
setplot noise1
let window = (sin(pi * frequency * $tint_value) / (pi * frequency * $tint_value))^2
let variance = integ(inoise_spectrum^2 * window)
let tint_ns = 1e9 * $tint_value
let noise_uv = 1e6 * sqrt(variance[length(variance) - 1])
print tint_ns
print noise_uv
.endc

.end
