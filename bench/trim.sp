odisar bridge error against the trim code
* ============================================================================
* trim.sp  bridge error, reach and free plates of the trim bank
* ============================================================================
* D is read from the held top plates after the upper unit and the 32 lower
* units move together, and is scaled by the step of the upper unit alone
* (32 LSB) at the same code. bench/trim_post.tcl takes the zero, reach,
* drift and free-plate range from the printed values.

.include ../spice/sar_core.spice

* The previous trial's code, here the complement, is held for the first
* 60 ns of the reset, so that every bit changes while reset_lower is high.
.param trim=50
.param bit6={floor(trim / 64) - 2 * floor(trim / 128)}
.param bit5={floor(trim / 32) - 2 * floor(trim / 64)}
.param bit4={floor(trim / 16) - 2 * floor(trim / 32)}
.param bit3={floor(trim / 8) - 2 * floor(trim / 16)}
.param bit2={floor(trim / 4) - 2 * floor(trim / 8)}
.param bit1={floor(trim / 2) - 2 * floor(trim / 4)}
.param bit0={trim - 2 * floor(trim / 2)}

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
* bridge error, bit 6 and bits 5 to 0  Y free at 750 ns, X at 875 ns, move at 1000 ns,
*                                      first comparison near 1150 ns, held to 2375 ns
* lower node swing, bits 5 to 0        Y free at 2625 ns, X at 2750 ns, up at 2875 ns,
*                                      back at 3875 ns, down at 4000 ns, back at 5000 ns
vsample       sample_src      0 0
rsample       sample_src      sample      50
vreset_lower  reset_lower_src 0 pwl(0 {vdd} 124.5n {vdd} 125.5n 0 499.5n 0 500.5n {vdd}
+                                   749.5n {vdd} 750.5n 0 2399.5n 0 2400.5n {vdd}
+                                   2624.5n {vdd} 2625.5n 0)
rreset_lower  reset_lower_src reset_lower 50
vreset_top    reset_top_src   0 pwl(0 {vdd} 249.5n {vdd} 250.5n 0 499.5n 0 500.5n {vdd}
+                                   874.5n {vdd} 875.5n 0 2399.5n 0 2400.5n {vdd}
+                                   2749.5n {vdd} 2750.5n 0)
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
+                                   999.5n 0 1000.5n {vdd} 2374.5n {vdd} 2375.5n 0)
rdac_hi6      dac_hi6_src     dac_hi6     50
vdac_lo6      dac_lo6_src     0 0
rdac_lo6      dac_lo6_src     dac_lo6     50

* lower segment and calibration unit
vdac_hi5      dac_hi5_src     0 pwl(0 0 2874.5n 0 2875.5n {vdd} 3874.5n {vdd} 3875.5n 0)
rdac_hi5      dac_hi5_src     dac_hi5     50
vdac_lo5      dac_lo5_src     0 pwl(0 0 999.5n 0 1000.5n {vdd} 2374.5n {vdd} 2375.5n 0
+                                   3999.5n 0 4000.5n {vdd} 4999.5n {vdd} 5000.5n 0)
rdac_lo5      dac_lo5_src     dac_lo5     50
vdac_hi4      dac_hi4_src     0 pwl(0 0 2874.5n 0 2875.5n {vdd} 3874.5n {vdd} 3875.5n 0)
rdac_hi4      dac_hi4_src     dac_hi4     50
vdac_lo4      dac_lo4_src     0 pwl(0 0 999.5n 0 1000.5n {vdd} 2374.5n {vdd} 2375.5n 0
+                                   3999.5n 0 4000.5n {vdd} 4999.5n {vdd} 5000.5n 0)
rdac_lo4      dac_lo4_src     dac_lo4     50
vdac_hi3      dac_hi3_src     0 pwl(0 0 2874.5n 0 2875.5n {vdd} 3874.5n {vdd} 3875.5n 0)
rdac_hi3      dac_hi3_src     dac_hi3     50
vdac_lo3      dac_lo3_src     0 pwl(0 0 999.5n 0 1000.5n {vdd} 2374.5n {vdd} 2375.5n 0
+                                   3999.5n 0 4000.5n {vdd} 4999.5n {vdd} 5000.5n 0)
rdac_lo3      dac_lo3_src     dac_lo3     50
vdac_hi2      dac_hi2_src     0 pwl(0 0 2874.5n 0 2875.5n {vdd} 3874.5n {vdd} 3875.5n 0)
rdac_hi2      dac_hi2_src     dac_hi2     50
vdac_lo2      dac_lo2_src     0 pwl(0 0 999.5n 0 1000.5n {vdd} 2374.5n {vdd} 2375.5n 0
+                                   3999.5n 0 4000.5n {vdd} 4999.5n {vdd} 5000.5n 0)
rdac_lo2      dac_lo2_src     dac_lo2     50
vdac_hi1      dac_hi1_src     0 pwl(0 0 2874.5n 0 2875.5n {vdd} 3874.5n {vdd} 3875.5n 0)
rdac_hi1      dac_hi1_src     dac_hi1     50
vdac_lo1      dac_lo1_src     0 pwl(0 0 999.5n 0 1000.5n {vdd} 2374.5n {vdd} 2375.5n 0
+                                   3999.5n 0 4000.5n {vdd} 4999.5n {vdd} 5000.5n 0)
rdac_lo1      dac_lo1_src     dac_lo1     50
vdac_hi0      dac_hi0_src     0 pwl(0 0 2874.5n 0 2875.5n {vdd} 3874.5n {vdd} 3875.5n 0)
rdac_hi0      dac_hi0_src     dac_hi0     50
vdac_lo0      dac_lo0_src     0 pwl(0 0 999.5n 0 1000.5n {vdd} 2374.5n {vdd} 2375.5n 0
+                                   3999.5n 0 4000.5n {vdd} 4999.5n {vdd} 5000.5n 0)
rdac_lo0      dac_lo0_src     dac_lo0     50

* trim code, one bit a source
vtrim6        trim6_src       0 pwl(0 {vdd * (1 - bit6)} 59.5n {vdd * (1 - bit6)} 60.5n {vdd * bit6})
rtrim6        trim6_src       trim6       50
vtrim5        trim5_src       0 pwl(0 {vdd * (1 - bit5)} 59.5n {vdd * (1 - bit5)} 60.5n {vdd * bit5})
rtrim5        trim5_src       trim5       50
vtrim4        trim4_src       0 pwl(0 {vdd * (1 - bit4)} 59.5n {vdd * (1 - bit4)} 60.5n {vdd * bit4})
rtrim4        trim4_src       trim4       50
vtrim3        trim3_src       0 pwl(0 {vdd * (1 - bit3)} 59.5n {vdd * (1 - bit3)} 60.5n {vdd * bit3})
rtrim3        trim3_src       trim3       50
vtrim2        trim2_src       0 pwl(0 {vdd * (1 - bit2)} 59.5n {vdd * (1 - bit2)} 60.5n {vdd * bit2})
rtrim2        trim2_src       trim2       50
vtrim1        trim1_src       0 pwl(0 {vdd * (1 - bit1)} 59.5n {vdd * (1 - bit1)} 60.5n {vdd * bit1})
rtrim1        trim1_src       trim1       50
vtrim0        trim0_src       0 pwl(0 {vdd * (1 - bit0)} 59.5n {vdd * (1 - bit0)} 60.5n {vdd * bit0})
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
.save v(xcore.xp) v(xcore.xn) v(xcore.yp) v(xcore.yn)
+     v(xcore.xtrim.free_p6) v(xcore.xtrim.free_p5) v(xcore.xtrim.free_p4)
+     v(xcore.xtrim.free_p3) v(xcore.xtrim.free_p2) v(xcore.xtrim.free_p1)
+     v(xcore.xtrim.free_p0) v(xcore.xtrim.free_n6) v(xcore.xtrim.free_n5)
+     v(xcore.xtrim.free_n4) v(xcore.xtrim.free_n3) v(xcore.xtrim.free_n2)
+     v(xcore.xtrim.free_n1) v(xcore.xtrim.free_n0)

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Bridge error around the zero
* ----------------------------------------------------------------------------

* The 2 ns step limit moves D by under 0.001 LSB against 0.5 ns.
foreach code 0 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72
  alterparam trim = $code
  reset
  tran 0.5n 1185n 0 2n
  let top = v(xcore.xp) - v(xcore.xn)
  meas tran unit_before  avg top from=315n  to=370n
  meas tran unit_after   avg top from=385n  to=435n
  meas tran error_before avg top from=940n  to=995n
  meas tran error_first  avg top from=1130n to=1180n
  let unit = unit_after - unit_before
  let d_code_$code = 32 * (error_first - error_before) / unit
  print d_code_$code
end

* ----------------------------------------------------------------------------
* Ends, drift and lower node swing
* ----------------------------------------------------------------------------

* Code 1 is the lowest trial code of a search and releases all free plates
* but one with Y, code 127 none. The swing of 32 units at code 1 takes Y to
* the ends of its range in calibration. The drift is read from the first
* comparison of a trial to where the fifth and the tenth would fall.
foreach code 1 50 127
  alterparam trim = $code
  reset
  tran 0.5n 5065n 0 2n
  let top = v(xcore.xp) - v(xcore.xn)
  meas tran unit_before  avg top from=315n  to=370n
  meas tran unit_after   avg top from=385n  to=435n
  meas tran error_before avg top from=940n  to=995n
  meas tran error_first  avg top from=1130n to=1180n
  meas tran error_fifth  avg top from=1630n to=1680n
  meas tran error_tenth  avg top from=2255n to=2305n
  let unit = unit_after - unit_before
  let lsb_mv_$code = 1000 * unit / 32
  let d_code_$code = 32 * (error_first - error_before) / unit
  let drift_fifth_$code = 32 * (error_fifth - error_first) / unit
  let drift_tenth_$code = 32 * (error_tenth - error_first) / unit
  print lsb_mv_$code d_code_$code drift_fifth_$code drift_tenth_$code

  * charge lost from Y while it sits at each end of its swing
  meas tran swing_start  avg top from=2815n to=2870n
  meas tran swing_middle avg top from=3935n to=3990n
  meas tran swing_end    avg top from=5010n to=5060n
  let swing_up_$code   = 32 * (swing_middle - swing_start) / unit
  let swing_down_$code = 32 * (swing_end - swing_middle) / unit
  print swing_up_$code swing_down_$code

  meas tran lower_max_p_$code max v(xcore.yp) from=2875n to=5000n
  meas tran lower_min_p_$code min v(xcore.yp) from=2875n to=5000n
  meas tran lower_max_n_$code max v(xcore.yn) from=2875n to=5000n
  meas tran lower_min_n_$code min v(xcore.yn) from=2875n to=5000n

  * every free plate over the whole run, on or off
  foreach plate p6 p5 p4 p3 p2 p1 p0 n6 n5 n4 n3 n2 n1 n0
    meas tran free_max_{$plate}_$code max v(xcore.xtrim.free_$plate) from=0 to=5060n
    meas tran free_min_{$plate}_$code min v(xcore.xtrim.free_$plate) from=0 to=5060n
  end
end
.endc

.end
