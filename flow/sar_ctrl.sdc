# ============================================================================
# sar_ctrl.sdc  timing constraints of the controller
# ============================================================================

current_design sar_ctrl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set period 125.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Bench sources have 1 ns edges
set_input_transition 1.0 [get_ports {clk rst_n cal_en}]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# The comparator latch changes only after a falling edge and holds its
# decision from 20 ns after it until the next one.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports comp_out]
set_input_delay -clock clk -clock_fall -max 20.0 [get_ports comp_out]
set_input_delay -clock clk -clock_fall -min  0.0 [get_ports comp_out]

# cal_en is held static, but it is timed as a rising-edge input so that its
# paths keep a hold check.
set_input_delay -clock clk -max 25.0 [get_ports cal_en]
set_input_delay -clock clk -min  0.0 [get_ports cal_en]

# rst_n reaches only the two synchroniser flops. Its release is asynchronous,
# so the clocked recovery check gives way to a skew bound and no hold check.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

# Each output drives one small inverter in an analog cell through about
# 5 fF of wire.
set_load 0.010 [all_outputs]

# Hold at every output is taken against the rising edge, because comp_en
# and the capacitor state must change only while the comparator is in reset.
set_output_delay -clock clk -min 0.0 [all_outputs]

# The array must switch and settle (40 ns budget) before the comparator
# evaluates at the falling edge.
set_output_delay -clock clk -clock_fall -max 40.0 -add_delay [get_ports {dac_hi[*] dac_lo[*]}]

# comp_en gates the comparator's clock and must be steady by the falling edge.
set_output_delay -clock clk -clock_fall -max 5.0 -add_delay [get_ports comp_en]

# The remaining controls and results are taken at the next rising edge
# with 20 % of the period left to the receiver.
set_output_delay -clock clk -max 25.0 [get_ports {sample reset_lower reset_top trim[*] dout[*] valid cal_done cal_clip}]
