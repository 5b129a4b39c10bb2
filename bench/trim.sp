odisar bridge error against the trim code
* ============================================================================
* trim.sp  bridge error and off free plates of the trim bank
* ============================================================================
* D is read from the held top plates after the upper unit and the 32 lower
* units move together, and is scaled by the step of the upper unit alone
* (32 LSB) at the same code.

.include ../spice/sar_core.spice

* With preset=1 every cell is on for the first 60 ns of the reset, so an off
* free plate starts at vref as a calibration trial leaves it. With preset=0
* it starts at its leakage balance, as after a long idle.
.param trim=50 preset=1
.param bit6={floor(trim / 64) - 2 * floor(trim / 128)}
.param bit5={floor(trim / 32) - 2 * floor(trim / 64)}
.param bit4={floor(trim / 16) - 2 * floor(trim / 32)}
.param bit3={floor(trim / 8) - 2 * floor(trim / 16)}
.param bit2={floor(trim / 4) - 2 * floor(trim / 8)}
.param bit1={floor(trim / 2) - 2 * floor(trim / 4)}
.param bit0={trim - 2 * floor(trim / 2)}
.param start6={min(1, bit6 + preset)}
.param start5={min(1, bit5 + preset)}
.param start4={min(1, bit4 + preset)}
.param start3={min(1, bit3 + preset)}
.param start2={min(1, bit2 + preset)}
.param start1={min(1, bit1 + preset)}
.param start0={min(1, bit0 + preset)}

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

* clock, comparator held in reset
vclk     clk_src  0    pulse(0 {vdd} 0 1n 1n 61.5n 125n)
rclk     clk_src  clk  50

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------

* reference step, bit 6 alone          Y free at 125 ns, X at 250 ns, move at 375 ns
* bridge error, bit 6 and bits 5 to 0  Y free at 750 ns, X at 875 ns, move at 1000 ns
* lower node swing, bits 5 to 0        Y free at 1875 ns, X at 2000 ns, up at 2125 ns,
*                                      back at 3125 ns, down at 3250 ns, back at 4250 ns
vsample       sample_src      0 0
rsample       sample_src      sample      50
vreset_lower  reset_lower_src 0 pwl(0 {vdd} 124.5n {vdd} 125.5n 0 499.5n 0 500.5n {vdd}
+                                   749.5n {vdd} 750.5n 0 1624.5n 0 1625.5n {vdd}
+                                   1874.5n {vdd} 1875.5n 0)
rreset_lower  reset_lower_src reset_lower 50
vreset_top    reset_top_src   0 pwl(0 {vdd} 249.5n {vdd} 250.5n 0 499.5n 0 500.5n {vdd}
+                                   874.5n {vdd} 875.5n 0 1624.5n 0 1625.5n {vdd}
+                                   1999.5n {vdd} 2000.5n 0)
rreset_top    reset_top_src   reset_top   50
vcomp_en      comp_en_src     0 0
rcomp_en      comp_en_src     comp_en     50

* upper segment
vdac_hi9      dac_hi9_src     0 0
rdac_hi9      dac_hi9_src     dac_hi9     50
vdac_lo9      dac_lo9_src     0 0
rdac_lo9      dac_lo9_src     dac_lo9     50
vdac_hi8      dac_hi8_src     0 0
rdac_hi8      dac_hi8_src     dac_hi8     50
vdac_lo8      dac_lo8_src     0 0
rdac_lo8      dac_lo8_src     dac_lo8     50
vdac_hi7      dac_hi7_src     0 0
rdac_hi7      dac_hi7_src     dac_hi7     50
vdac_lo7      dac_lo7_src     0 0
rdac_lo7      dac_lo7_src     dac_lo7     50
vdac_hi6      dac_hi6_src     0 pwl(0 0 374.5n 0 375.5n {vdd} 624.5n {vdd} 625.5n 0
+                                   999.5n 0 1000.5n {vdd} 1749.5n {vdd} 1750.5n 0)
rdac_hi6      dac_hi6_src     dac_hi6     50
vdac_lo6      dac_lo6_src     0 0
rdac_lo6      dac_lo6_src     dac_lo6     50

* lower segment and calibration unit
vdac_hi5      dac_hi5_src     0 pwl(0 0 2124.5n 0 2125.5n {vdd} 3124.5n {vdd} 3125.5n 0)
rdac_hi5      dac_hi5_src     dac_hi5     50
vdac_lo5      dac_lo5_src     0 pwl(0 0 999.5n 0 1000.5n {vdd} 1749.5n {vdd} 1750.5n 0
+                                   3249.5n 0 3250.5n {vdd} 4249.5n {vdd} 4250.5n 0)
rdac_lo5      dac_lo5_src     dac_lo5     50
vdac_hi4      dac_hi4_src     0 pwl(0 0 2124.5n 0 2125.5n {vdd} 3124.5n {vdd} 3125.5n 0)
rdac_hi4      dac_hi4_src     dac_hi4     50
vdac_lo4      dac_lo4_src     0 pwl(0 0 999.5n 0 1000.5n {vdd} 1749.5n {vdd} 1750.5n 0
+                                   3249.5n 0 3250.5n {vdd} 4249.5n {vdd} 4250.5n 0)
rdac_lo4      dac_lo4_src     dac_lo4     50
vdac_hi3      dac_hi3_src     0 pwl(0 0 2124.5n 0 2125.5n {vdd} 3124.5n {vdd} 3125.5n 0)
rdac_hi3      dac_hi3_src     dac_hi3     50
vdac_lo3      dac_lo3_src     0 pwl(0 0 999.5n 0 1000.5n {vdd} 1749.5n {vdd} 1750.5n 0
+                                   3249.5n 0 3250.5n {vdd} 4249.5n {vdd} 4250.5n 0)
rdac_lo3      dac_lo3_src     dac_lo3     50
vdac_hi2      dac_hi2_src     0 pwl(0 0 2124.5n 0 2125.5n {vdd} 3124.5n {vdd} 3125.5n 0)
rdac_hi2      dac_hi2_src     dac_hi2     50
vdac_lo2      dac_lo2_src     0 pwl(0 0 999.5n 0 1000.5n {vdd} 1749.5n {vdd} 1750.5n 0
+                                   3249.5n 0 3250.5n {vdd} 4249.5n {vdd} 4250.5n 0)
rdac_lo2      dac_lo2_src     dac_lo2     50
vdac_hi1      dac_hi1_src     0 pwl(0 0 2124.5n 0 2125.5n {vdd} 3124.5n {vdd} 3125.5n 0)
rdac_hi1      dac_hi1_src     dac_hi1     50
vdac_lo1      dac_lo1_src     0 pwl(0 0 999.5n 0 1000.5n {vdd} 1749.5n {vdd} 1750.5n 0
+                                   3249.5n 0 3250.5n {vdd} 4249.5n {vdd} 4250.5n 0)
rdac_lo1      dac_lo1_src     dac_lo1     50
vdac_hi0      dac_hi0_src     0 pwl(0 0 2124.5n 0 2125.5n {vdd} 3124.5n {vdd} 3125.5n 0)
rdac_hi0      dac_hi0_src     dac_hi0     50
vdac_lo0      dac_lo0_src     0 pwl(0 0 999.5n 0 1000.5n {vdd} 1749.5n {vdd} 1750.5n 0
+                                   3249.5n 0 3250.5n {vdd} 4249.5n {vdd} 4250.5n 0)
rdac_lo0      dac_lo0_src     dac_lo0     50

* trim code, one bit a source
vtrim6        trim6_src       0 pwl(0 {vdd * start6} 59.5n {vdd * start6} 60.5n {vdd * bit6})
rtrim6        trim6_src       trim6       50
vtrim5        trim5_src       0 pwl(0 {vdd * start5} 59.5n {vdd * start5} 60.5n {vdd * bit5})
rtrim5        trim5_src       trim5       50
vtrim4        trim4_src       0 pwl(0 {vdd * start4} 59.5n {vdd * start4} 60.5n {vdd * bit4})
rtrim4        trim4_src       trim4       50
vtrim3        trim3_src       0 pwl(0 {vdd * start3} 59.5n {vdd * start3} 60.5n {vdd * bit3})
rtrim3        trim3_src       trim3       50
vtrim2        trim2_src       0 pwl(0 {vdd * start2} 59.5n {vdd * start2} 60.5n {vdd * bit2})
rtrim2        trim2_src       trim2       50
vtrim1        trim1_src       0 pwl(0 {vdd * start1} 59.5n {vdd * start1} 60.5n {vdd * bit1})
rtrim1        trim1_src       trim1       50
vtrim0        trim0_src       0 pwl(0 {vdd * start0} 59.5n {vdd * start0} 60.5n {vdd * bit0})
rtrim0        trim0_src       trim0       50

* converter core
xcore    vdd 0 vinp vinn vref vcm clk comp_out
+        sample reset_lower reset_top comp_en
+        dac_hi9 dac_hi8 dac_hi7 dac_hi6 dac_hi5 dac_hi4 dac_hi3 dac_hi2 dac_hi1 dac_hi0
+        dac_lo9 dac_lo8 dac_lo7 dac_lo6 dac_lo5 dac_lo4 dac_lo3 dac_lo2 dac_lo1 dac_lo0
+        trim6 trim5 trim4 trim3 trim2 trim1 trim0 sar_core

* A bridge error of 0.1 LSB is about 0.2 mV on the top plates, below the
* 0.6 mV that the default reltol allows there. The option and the saves are
* cards so that they hold through every reset.
.option reltol=1e-5
.save v(vdd) v(xcore.xp) v(xcore.xn) v(xcore.yp) v(xcore.yn)
+     v(xcore.xtrim.free_p6) v(xcore.xtrim.free_p5) v(xcore.xtrim.free_p4)
+     v(xcore.xtrim.free_p3) v(xcore.xtrim.free_p2) v(xcore.xtrim.free_p1)
+     v(xcore.xtrim.free_p0) v(xcore.xtrim.free_n6) v(xcore.xtrim.free_n5)
+     v(xcore.xtrim.free_n4) v(xcore.xtrim.free_n3) v(xcore.xtrim.free_n2)
+     v(xcore.xtrim.free_n1) v(xcore.xtrim.free_n0)

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Bridge error at each code
* ----------------------------------------------------------------------------

setplot const
let codes  = vector(35)
let errors = vector(35)
let drifts = vector(35)
let index  = 0

foreach code 0 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 127
  alterparam trim = $code
  reset
  tran 0.5n 1575n
  let top = v(xcore.xp) - v(xcore.xn)
  meas tran unit_before  avg top from=315n  to=370n
  meas tran unit_after   avg top from=385n  to=435n
  meas tran error_before avg top from=940n  to=995n
  meas tran error_after  avg top from=1010n to=1060n

  * again where the fifth comparison of a trial would fall
  meas tran error_late   avg top from=1510n to=1560n

  let unit = unit_after - unit_before
  let d_code_$code = 32 * (error_after - error_before) / unit
  print d_code_$code
  let const.drifts[const.index] = 32 * (error_late - error_after) / unit
  let const.codes[const.index]  = $code
  let const.errors[const.index] = d_code_$code
  let const.index = const.index + 1
end

setplot const

* largest step between neighbouring codes, and largest drift, 40 to 72
let d_step_max  = 0
let d_drift_max = abs(drifts[1])
let k = 1
while k < 33
  let d_step_max  = max(d_step_max, abs(errors[k + 1] - errors[k]))
  let d_drift_max = max(d_drift_max, abs(drifts[k + 1]))
  let k = k + 1
end

* First rising zero crossing over the codes in order. With no crossing the
* end pair is extrapolated, so a bank out of reach reads below 0 or above 127.
let low = 33
if errors[0] gt 0
  let low = 0
end
let k = 0
let found = 0
while k < 34
  if found eq 0
    if errors[k] le 0
      if errors[k + 1] gt 0
        let low = k
        let found = 1
      end
    end
  end
  let k = k + 1
end
let d_zero_code = codes[low] - errors[low] * (codes[low + 1] - codes[low]) / (errors[low + 1] - errors[low])
print d_step_max d_zero_code d_drift_max

* ----------------------------------------------------------------------------
* Off free plates over the lower node swing
* ----------------------------------------------------------------------------

* The swing starts from the leakage balance, the worst case. Code 0 floats
* every free plate and gives Y its widest swing. Code 127 floats none, so its
* residue is that of the resets and switches alone.
let peak         = 0
let supply_level = 0

foreach code 0 50 127
  alterparam preset = 0
  alterparam trim = $code
  reset
  tran 0.5n 4375n
  let top = v(xcore.xp) - v(xcore.xn)
  meas tran swing_unit_before avg top from=315n  to=370n
  meas tran swing_unit_after  avg top from=385n  to=435n
  meas tran swing_start       avg top from=2065n to=2120n
  meas tran swing_middle      avg top from=3135n to=3185n
  meas tran swing_end         avg top from=4260n to=4310n
  meas tran lower_max_$code   max v(xcore.yp) from=2120n to=4310n
  meas tran lower_min_$code   min v(xcore.yp) from=2120n to=4310n
  let lsb = (swing_unit_after - swing_unit_before) / 32
  let up   = abs(swing_middle - swing_start) / lsb
  let down = abs(swing_end - swing_middle) / lsb
  let swing_residue_$code = max(up, down)
  print swing_residue_$code

  * off plates only, from the bits of the code
  foreach bit 0 1 2 3 4 5 6
    let off = 1 - floor($code / 2^$bit) + 2 * floor($code / 2^($bit + 1))
    foreach side p n
      meas tran plate_peak max v(xcore.xtrim.free_$side$bit) from=2120n to=4310n
      let const.peak = max(const.peak, off * plate_peak)
    end
  end
  meas tran supply avg v(vdd) from=2120n to=4310n
  let const.supply_level = supply
end

setplot const
let free_peak_v      = peak
let free_over_vdd_mv = (peak - supply_level) * 1000
print free_peak_v free_over_vdd_mv
.endc

.end
