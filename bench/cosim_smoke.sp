odisar sar_ctrl d_cosim smoke run
* ============================================================================
* cosim_smoke.sp
* sar_ctrl under d_cosim with a behavioural array
* ============================================================================
*
* Run from the project root after make rtl. The path in sim_args is relative
* to the working directory.

* ----------------------------------------------------------------------------
* Controller
* ----------------------------------------------------------------------------

.model ctrl_in  adc_bridge (in_low=0.9 in_high=0.9 rise_delay=0.1n fall_delay=0.1n)
.model ctrl_out dac_bridge (out_low=0 out_high=1.8 out_undef=0.9 input_load=1f
+                           t_rise=1n t_fall=1n)
.model ctrl     d_cosim    (simulation="ivlng" sim_args=["build/rtl/sar_ctrl_cosim.vvp"]
+                           delay=0.5n)

actrl_in [clk rst_n comp_out cal_en] [clk_d rst_n_d comp_out_d cal_en_d] ctrl_in

actrl [clk_d rst_n_d comp_out_d cal_en_d]
+ [sample_d reset_lower_d reset_top_d comp_en_d
+  trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+  dac_hi9_d dac_hi8_d dac_hi7_d dac_hi6_d dac_hi5_d
+  dac_hi4_d dac_hi3_d dac_hi2_d dac_hi1_d dac_hi0_d
+  dac_lo9_d dac_lo8_d dac_lo7_d dac_lo6_d dac_lo5_d
+  dac_lo4_d dac_lo3_d dac_lo2_d dac_lo1_d dac_lo0_d
+  valid_d cal_done_d cal_clip_d
+  dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d]
+ ctrl

actrl_out
+ [sample_d reset_lower_d reset_top_d comp_en_d
+  trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+  dac_hi9_d dac_hi8_d dac_hi7_d dac_hi6_d dac_hi5_d
+  dac_hi4_d dac_hi3_d dac_hi2_d dac_hi1_d dac_hi0_d
+  dac_lo9_d dac_lo8_d dac_lo7_d dac_lo6_d dac_lo5_d
+  dac_lo4_d dac_lo3_d dac_lo2_d dac_lo1_d dac_lo0_d
+  valid_d cal_done_d cal_clip_d
+  dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d]
+ [sample reset_lower reset_top comp_en
+  trim6 trim5 trim4 trim3 trim2 trim1 trim0
+  dac_hi9 dac_hi8 dac_hi7 dac_hi6 dac_hi5 dac_hi4 dac_hi3 dac_hi2 dac_hi1 dac_hi0
+  dac_lo9 dac_lo8 dac_lo7 dac_lo6 dac_lo5 dac_lo4 dac_lo3 dac_lo2 dac_lo1 dac_lo0
+  valid cal_done cal_clip
+  dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0]
+ ctrl_out

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

vclk    clk    0 pulse(0 1.8 0 1n 1n 61.5n 125n)
vrst_n  rst_n  0 pwl(0 0 300n 0 301n 1.8)
vcal_en cal_en 0 1.8

* ----------------------------------------------------------------------------
* Behavioural array and comparator
* ----------------------------------------------------------------------------

* Node voltages in this section are in LSB, 1 V for 1 LSB. The lower segment
* gain is 234 / (184 + trim), so the bridge error is zero at trim code 50.
.param vos=3.5
vinput  input 0 121.0
ssample input held sample    0 track
stop    held  0    reset_top 0 track
chold   held  0 1p
.model track sw (vt=0.9 vh=0.1 ron=1 roff=1e12)

btrim  trim_value 0 v = (64*v(trim6) + 32*v(trim5) + 16*v(trim4) + 8*v(trim3)
+                        + 4*v(trim2) + 2*v(trim1) + v(trim0)) / 1.8
bupper upper 0 v = (256*(v(dac_hi9) - v(dac_lo9)) + 128*(v(dac_hi8) - v(dac_lo8))
+                   + 64*(v(dac_hi7) - v(dac_lo7)) + 32*(v(dac_hi6) - v(dac_lo6))) / 1.8
blower lower 0 v = (16*(v(dac_hi5) - v(dac_lo5)) + 8*(v(dac_hi4) - v(dac_lo4))
+                   + 4*(v(dac_hi3) - v(dac_lo3)) + 2*(v(dac_hi2) - v(dac_lo2))
+                   + v(dac_hi1) - v(dac_lo1) + v(dac_hi0) - v(dac_lo0)) / 1.8
bcomp  comp_out 0 v = (v(held) + v(upper) + v(lower) * 234 / (184 + v(trim_value))
+                      + vos > 0) ? 1.8 : 0
bdout  dout_value 0 v = (512*v(dout9) + 256*v(dout8) + 128*v(dout7) + 64*v(dout6)
+                        + 32*v(dout5) + 16*v(dout4) + 8*v(dout3) + 4*v(dout2)
+                        + 2*v(dout1) + v(dout0)) / 1.8

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
set num_threads=1
option noinit
save sample valid cal_done cal_clip trim_value dout_value
tran 1n 37u
meas tran cal_done_time when v(cal_done)=0.9 rise=1
meas tran first_valid   when v(valid)=0.9 rise=1
meas tran sample_period trig v(sample) val=0.9 rise=1 targ v(sample) val=0.9 rise=2
meas tran trim_code     find v(trim_value) at=36u
meas tran cal_clip_v    find v(cal_clip) at=36u
meas tran dout_code     find v(dout_value) at=36u
let sample_rate = 1 / sample_period
print sample_rate
.endc

.end
