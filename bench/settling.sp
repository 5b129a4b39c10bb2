odisar settling of the array after an MSB step
* ============================================================================
* settling.sp  MSB step settling of the array, both senses
* ============================================================================

.include ../spice/sar_core.spice

.param rvref=1k

* supplies and references
vvdd     vdd      0   {vdd}
vvref    vref_src 0   {vref}
rvref    vref_src vref {rvref}
vvcm     vcm_src  0   {vcm}
rvcm     vcm_src  vcm 1k

* zero differential input
vvinp    vinp_src 0   {vcm}
rvinp    vinp_src vinp 1k
vvinn    vinn_src 0   {vcm}
rvinn    vinn_src vinn 1k

* clock, comparator held in reset as the array's load
vclk     clk_src  0   pulse(0 {vdd} 0 1n 1n 61.5n 125n)
rclk     clk_src  clk 50

* control inputs: track, then the MSB to vref and back, then to ground
* trim held at code 50 (bits 5, 4 and 1)
vsample sample_src 0 pwl(0 {vdd} 624.5n {vdd} 625.5n 0)
rsample sample_src sample 50
vreset_lower reset_lower_src 0 pwl(0 {vdd} 562n {vdd} 563n 0)
rreset_lower reset_lower_src reset_lower 50
vreset_top reset_top_src 0 0
rreset_top reset_top_src reset_top 50
vcomp_en comp_en_src 0 0
rcomp_en comp_en_src comp_en 50
vdac_hi9 dac_hi9_src 0 pwl(0 0 749.5n 0 750.5n {vdd} 1249.5n {vdd} 1250.5n 0)
rdac_hi9 dac_hi9_src dac_hi9 50
vdac_lo9 dac_lo9_src 0 pwl(0 0 1749.5n 0 1750.5n {vdd})
rdac_lo9 dac_lo9_src dac_lo9 50
vdac_hi8 dac_hi8_src 0 0
rdac_hi8 dac_hi8_src dac_hi8 50
vdac_lo8 dac_lo8_src 0 0
rdac_lo8 dac_lo8_src dac_lo8 50
vdac_hi7 dac_hi7_src 0 0
rdac_hi7 dac_hi7_src dac_hi7 50
vdac_lo7 dac_lo7_src 0 0
rdac_lo7 dac_lo7_src dac_lo7 50
vdac_hi6 dac_hi6_src 0 0
rdac_hi6 dac_hi6_src dac_hi6 50
vdac_lo6 dac_lo6_src 0 0
rdac_lo6 dac_lo6_src dac_lo6 50
vdac_hi5 dac_hi5_src 0 0
rdac_hi5 dac_hi5_src dac_hi5 50
vdac_lo5 dac_lo5_src 0 0
rdac_lo5 dac_lo5_src dac_lo5 50
vdac_hi4 dac_hi4_src 0 0
rdac_hi4 dac_hi4_src dac_hi4 50
vdac_lo4 dac_lo4_src 0 0
rdac_lo4 dac_lo4_src dac_lo4 50
vdac_hi3 dac_hi3_src 0 0
rdac_hi3 dac_hi3_src dac_hi3 50
vdac_lo3 dac_lo3_src 0 0
rdac_lo3 dac_lo3_src dac_lo3 50
vdac_hi2 dac_hi2_src 0 0
rdac_hi2 dac_hi2_src dac_hi2 50
vdac_lo2 dac_lo2_src 0 0
rdac_lo2 dac_lo2_src dac_lo2 50
vdac_hi1 dac_hi1_src 0 0
rdac_hi1 dac_hi1_src dac_hi1 50
vdac_lo1 dac_lo1_src 0 0
rdac_lo1 dac_lo1_src dac_lo1 50
vdac_hi0 dac_hi0_src 0 0
rdac_hi0 dac_hi0_src dac_hi0 50
vdac_lo0 dac_lo0_src 0 0
rdac_lo0 dac_lo0_src dac_lo0 50
vtrim6 trim6_src 0 0
rtrim6 trim6_src trim6 50
vtrim5 trim5_src 0 {vdd}
rtrim5 trim5_src trim5 50
vtrim4 trim4_src 0 {vdd}
rtrim4 trim4_src trim4 50
vtrim3 trim3_src 0 0
rtrim3 trim3_src trim3 50
vtrim2 trim2_src 0 0
rtrim2 trim2_src trim2 50
vtrim1 trim1_src 0 {vdd}
rtrim1 trim1_src trim1 50
vtrim0 trim0_src 0 0
rtrim0 trim0_src trim0 50

* converter core
xcore    vdd 0 vinp vinn vref vcm clk comp_out
+        sample reset_lower reset_top comp_en
+        dac_hi9 dac_hi8 dac_hi7 dac_hi6 dac_hi5 dac_hi4 dac_hi3 dac_hi2 dac_hi1 dac_hi0
+        dac_lo9 dac_lo8 dac_lo7 dac_lo6 dac_lo5 dac_lo4 dac_lo3 dac_lo2 dac_lo1 dac_lo0
+        trim6 trim5 trim4 trim3 trim2 trim1 trim0 sar_core

.control
tran 0.1n 2250n
let xd = v(xcore.xp) - v(xcore.xn)
wrdata settle.dat xd
meas tran vref_min_up min v(vref) from=750n to=1250n
meas tran vref_min_down min v(vref) from=1750n to=2250n
meas tran vref_start find v(vref) at=740n
let vref_dip_mv = (vref_start - min(vref_min_up, vref_min_down)) * 1000
print vref_dip_mv
.endc
