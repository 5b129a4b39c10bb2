* ============================================================================
* sar_adc.spice  converter with its controller through d_cosim
* ============================================================================
* The deck defines sar_ctrl_model, the d_cosim model of the compiled
* controller, because its path depends on where the run is made.

.subckt sar_adc vdd vss vinp vinn vref vcm clk rst_n cal_en
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ valid cal_done cal_clip
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0

* into the controller; d_cosim adds the registers' clock to output
ain [clk rst_n comp_out cal_en] [clk_d rst_n_d comp_out_d cal_en_d] ctrl_in
.model ctrl_in adc_bridge (in_low={0.5 * vdd} in_high={0.5 * vdd}
+ rise_delay=0.1n fall_delay=0.1n)

* controller; the first pin of each vector is its most significant bit
actrl [clk_d rst_n_d comp_out_d cal_en_d]
+ [
+ sample_d reset_lower_d reset_top_d comp_en_d trim6_d trim5_d
+ trim4_d trim3_d trim2_d trim1_d trim0_d dac_hi9_d dac_hi8_d
+ dac_hi7_d dac_hi6_d dac_hi5_d dac_hi4_d dac_hi3_d dac_hi2_d
+ dac_hi1_d dac_hi0_d dac_lo9_d dac_lo8_d dac_lo7_d dac_lo6_d
+ dac_lo5_d dac_lo4_d dac_lo3_d dac_lo2_d dac_lo1_d dac_lo0_d
+ valid_d cal_done_d cal_clip_d dout9_d dout8_d dout7_d dout6_d
+ dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+ ] sar_ctrl_model

* out of the controller, 1 ns edges
aout [
+ sample_d reset_lower_d reset_top_d comp_en_d trim6_d trim5_d
+ trim4_d trim3_d trim2_d trim1_d trim0_d dac_hi9_d dac_hi8_d
+ dac_hi7_d dac_hi6_d dac_hi5_d dac_hi4_d dac_hi3_d dac_hi2_d
+ dac_hi1_d dac_hi0_d dac_lo9_d dac_lo8_d dac_lo7_d dac_lo6_d
+ dac_lo5_d dac_lo4_d dac_lo3_d dac_lo2_d dac_lo1_d dac_lo0_d
+ valid_d cal_done_d cal_clip_d dout9_d dout8_d dout7_d dout6_d
+ dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+ ] [
+ sample reset_lower reset_top comp_en trim6 trim5 trim4 trim3 trim2
+ trim1 trim0 dac_hi9 dac_hi8 dac_hi7 dac_hi6 dac_hi5 dac_hi4
+ dac_hi3 dac_hi2 dac_hi1 dac_hi0 dac_lo9 dac_lo8 dac_lo7 dac_lo6
+ dac_lo5 dac_lo4 dac_lo3 dac_lo2 dac_lo1 dac_lo0 valid cal_done
+ cal_clip dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1
+ dout0
+ ] ctrl_out
.model ctrl_out dac_bridge (out_low=0 out_high={vdd} out_undef={0.5 * vdd}
+ input_load=1f t_rise=1n t_fall=1n)

* analog core
xcore vdd vss vinp vinn vref vcm clk comp_out
+ sample reset_lower reset_top comp_en
+ dac_hi9 dac_hi8 dac_hi7 dac_hi6 dac_hi5 dac_hi4 dac_hi3 dac_hi2 dac_hi1 dac_hi0
+ dac_lo9 dac_lo8 dac_lo7 dac_lo6 dac_lo5 dac_lo4 dac_lo3 dac_lo2 dac_lo1 dac_lo0
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 sar_core
.ends sar_adc
