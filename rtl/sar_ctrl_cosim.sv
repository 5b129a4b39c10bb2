// ============================================================================
// sar_ctrl_cosim.sv
// Vector wrapper of sar_ctrl for ngspice d_cosim
// ============================================================================

`timescale 1ns/1ps

// The ivlng shim carries each port in one 32-bit word, and a wider port
// stops ngspice without a message. The 44 output bits are therefore split
// into the core controls and the status word. The first pin of a vector on
// the d_cosim instance line is its most significant bit, and ports are taken
// in declaration order.
module sar_ctrl_cosim #(
  parameter int TRIM_INIT = 46
) (
  input  logic [3:0]  control,  // {clk, rst_n, comp_out, cal_en}
  output logic [30:0] core,     // {sample, reset_lower, reset_top, comp_en, trim[6:0], dac_hi[9:0], dac_lo[9:0]}
  output logic [12:0] status    // {valid, cal_done, cal_clip, dout[9:0]}
);

  logic       sample, reset_lower, reset_top, comp_en;
  logic       valid, cal_done, cal_clip;
  logic [9:0] dac_hi, dac_lo, dout;
  logic [6:0] trim;

  sar_ctrl #(.TRIM_INIT(TRIM_INIT)) controller (
    .clk         (control[3]),
    .rst_n       (control[2]),
    .comp_out    (control[1]),
    .cal_en      (control[0]),
    .sample      (sample),
    .reset_lower (reset_lower),
    .reset_top   (reset_top),
    .dac_hi      (dac_hi),
    .dac_lo      (dac_lo),
    .trim        (trim),
    .comp_en     (comp_en),
    .dout        (dout),
    .valid       (valid),
    .cal_done    (cal_done),
    .cal_clip    (cal_clip)
  );

  assign core   = {sample, reset_lower, reset_top, comp_en, trim, dac_hi, dac_lo};
  assign status = {valid, cal_done, cal_clip, dout};

endmodule
