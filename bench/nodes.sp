odisar total capacitance of the top plate and lower node
* ============================================================================
* nodes.sp  total capacitance of X and Y on transistors
* ============================================================================
* An MSB step (8 units on X) and a lower 16-unit step (on Y) each move both
* nodes. With the bridge between them, the four moves give the total
* capacitance of each node and the bridge, MOS gate and junction included.
* A lone unit charged by a known current gives the unit at this corner.

.include ../spice/sar_core.spice

* supplies and references
vvdd     vdd      0    {vdd}
vvref    vref_src 0    {vref}
rvref    vref_src vref 1k
vvcm     vcm_src  0    {vcm}
rvcm     vcm_src  vcm  1k

* zero differential input
vvinp    vinp_src 0    {vcm}
rvinp    vinp_src vinp 1k
vvinn    vinn_src 0    {vcm}
rvinn    vinn_src vinn 1k

* clock, comparator in reset
vclk     clk_src  0    pulse(0 {vdd} 0 1n 1n 61.5n 125n)
rclk     clk_src  clk  50

* control inputs: track, MSB to vref at 750 ns, 16-unit bit at 1250 ns
* trim held at code 50
vsample       sample_src 0 pwl(0 {vdd} 624.5n {vdd} 625.5n 0)
rsample       sample_src sample 50
vreset_lower  reset_lower_src 0 pwl(0 {vdd} 562n {vdd} 563n 0)
rreset_lower  reset_lower_src reset_lower 50
vreset_top    reset_top_src 0 0
rreset_top    reset_top_src reset_top 50
vcomp_en      comp_en_src 0 0
rcomp_en      comp_en_src comp_en 50
vdac_hi9      dac_hi9_src 0 pwl(0 0 749.5n 0 750.5n {vdd})
rdac_hi9      dac_hi9_src dac_hi9 50
vdac_lo9      dac_lo9_src 0 0
rdac_lo9      dac_lo9_src dac_lo9 50
vdac_hi8      dac_hi8_src 0 0
rdac_hi8      dac_hi8_src dac_hi8 50
vdac_lo8      dac_lo8_src 0 0
rdac_lo8      dac_lo8_src dac_lo8 50
vdac_hi7      dac_hi7_src 0 0
rdac_hi7      dac_hi7_src dac_hi7 50
vdac_lo7      dac_lo7_src 0 0
rdac_lo7      dac_lo7_src dac_lo7 50
vdac_hi6      dac_hi6_src 0 0
rdac_hi6      dac_hi6_src dac_hi6 50
vdac_lo6      dac_lo6_src 0 0
rdac_lo6      dac_lo6_src dac_lo6 50
vdac_hi5      dac_hi5_src 0 pwl(0 0 1249.5n 0 1250.5n {vdd})
rdac_hi5      dac_hi5_src dac_hi5 50
vdac_lo5      dac_lo5_src 0 0
rdac_lo5      dac_lo5_src dac_lo5 50
vdac_hi4      dac_hi4_src 0 0
rdac_hi4      dac_hi4_src dac_hi4 50
vdac_lo4      dac_lo4_src 0 0
rdac_lo4      dac_lo4_src dac_lo4 50
vdac_hi3      dac_hi3_src 0 0
rdac_hi3      dac_hi3_src dac_hi3 50
vdac_lo3      dac_lo3_src 0 0
rdac_lo3      dac_lo3_src dac_lo3 50
vdac_hi2      dac_hi2_src 0 0
rdac_hi2      dac_hi2_src dac_hi2 50
vdac_lo2      dac_lo2_src 0 0
rdac_lo2      dac_lo2_src dac_lo2 50
vdac_hi1      dac_hi1_src 0 0
rdac_hi1      dac_hi1_src dac_hi1 50
vdac_lo1      dac_lo1_src 0 0
rdac_lo1      dac_lo1_src dac_lo1 50
vdac_hi0      dac_hi0_src 0 0
rdac_hi0      dac_hi0_src dac_hi0 50
vdac_lo0      dac_lo0_src 0 0
rdac_lo0      dac_lo0_src dac_lo0 50
vtrim6        trim6_src 0 0
rtrim6        trim6_src trim6 50
vtrim5        trim5_src 0 {vdd}
rtrim5        trim5_src trim5 50
vtrim4        trim4_src 0 {vdd}
rtrim4        trim4_src trim4 50
vtrim3        trim3_src 0 0
rtrim3        trim3_src trim3 50
vtrim2        trim2_src 0 0
rtrim2        trim2_src trim2 50
vtrim1        trim1_src 0 {vdd}
rtrim1        trim1_src trim1 50
vtrim0        trim0_src 0 0
rtrim0        trim0_src trim0 50

* converter core
xcore    vdd 0 vinp vinn vref vcm clk comp_out
+        sample reset_lower reset_top comp_en
+        dac_hi9 dac_hi8 dac_hi7 dac_hi6 dac_hi5 dac_hi4 dac_hi3 dac_hi2 dac_hi1 dac_hi0
+        dac_lo9 dac_lo8 dac_lo7 dac_lo6 dac_lo5 dac_lo4 dac_lo3 dac_lo2 dac_lo1 dac_lo0
+        trim6 trim5 trim4 trim3 trim2 trim1 trim0 sar_core

* lone unit for the unit's value at this corner
xunit    unit 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
iunit    0 unit pwl(0 0 100n 0 101n 1u)
runit    unit 0 1e12

.control
tran 0.2n 1750n
meas tran unit_a find v(unit) at=200n
meas tran unit_b find v(unit) at=400n
let cu = 1u * 200n / (unit_b - unit_a)
meas tran x0 avg v(xcore.xp) from=700n to=745n
meas tran y0 avg v(xcore.yp) from=700n to=745n
meas tran b0 avg v(xcore.bp_p9) from=700n to=745n
meas tran x1 avg v(xcore.xp) from=1150n to=1245n
meas tran y1 avg v(xcore.yp) from=1150n to=1245n
meas tran b1 avg v(xcore.bp_p9) from=1150n to=1245n
meas tran c0 avg v(xcore.bp_p5) from=1150n to=1245n
meas tran x2 avg v(xcore.xp) from=1650n to=1745n
meas tran y2 avg v(xcore.yp) from=1650n to=1745n
meas tran c1 avg v(xcore.bp_p5) from=1650n to=1745n
let q1 = 8 * cu * (b1 - b0)
let q2 = 16 * cu * (c1 - c0)
let dx1 = x1 - x0
let dy1 = y1 - y0
let dx2 = x2 - x1
let dy2 = y2 - y1
let cb = q1 / (dx1 * dy2 / dx2 - dy1)
let cy = cb * dx1 / dy1
let cx = cb * dy2 / dx2
let cu_ff = cu * 1e15
let cx_ff = cx * 1e15
let cy_ff = cy * 1e15
let cb_ff = cb * 1e15
let check_ff = (cy * dy2 - cb * dx2 - q2) * 1e15
print cu_ff cx_ff cy_ff cb_ff check_ff
.endc
