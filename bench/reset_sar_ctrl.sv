// ============================================================================
// reset_sar_ctrl.sv
// Unknown outputs of sar_ctrl after reset, Icarus
// ============================================================================

`timescale 1ns/1ps

module reset_sar_ctrl;

  localparam real PERIOD = 125.0;
  localparam int  WIDTH  = 44;
  localparam int  EDGES  = 600;

  logic clk, rst_n, comp_out;

  // One controller calibrates, the other skips calibration
  logic [WIDTH-1:0] outputs [2];

  logic       sample_calibrating, reset_lower_calibrating, reset_top_calibrating, comp_en_calibrating, valid_calibrating;
  logic       cal_done_calibrating, cal_clip_calibrating;
  logic [9:0] dac_hi_calibrating, dac_lo_calibrating, dout_calibrating;
  logic [6:0] trim_calibrating;

  sar_ctrl calibrating_controller (
    .clk         (clk),
    .rst_n       (rst_n),
    .comp_out    (comp_out),
    .cal_en      (1'b1),
    .sample      (sample_calibrating),
    .reset_lower (reset_lower_calibrating),
    .reset_top   (reset_top_calibrating),
    .dac_hi      (dac_hi_calibrating),
    .dac_lo      (dac_lo_calibrating),
    .trim        (trim_calibrating),
    .comp_en     (comp_en_calibrating),
    .dout        (dout_calibrating),
    .valid       (valid_calibrating),
    .cal_done    (cal_done_calibrating),
    .cal_clip    (cal_clip_calibrating)
  );

  assign outputs[0] = {sample_calibrating, reset_lower_calibrating, reset_top_calibrating, dac_hi_calibrating, dac_lo_calibrating,
                        trim_calibrating, comp_en_calibrating, dout_calibrating, valid_calibrating, cal_done_calibrating, cal_clip_calibrating};

  logic       sample_skipping, reset_lower_skipping, reset_top_skipping, comp_en_skipping, valid_skipping;
  logic       cal_done_skipping, cal_clip_skipping;
  logic [9:0] dac_hi_skipping, dac_lo_skipping, dout_skipping;
  logic [6:0] trim_skipping;

  sar_ctrl skipping_controller (
    .clk         (clk),
    .rst_n       (rst_n),
    .comp_out    (comp_out),
    .cal_en      (1'b0),
    .sample      (sample_skipping),
    .reset_lower (reset_lower_skipping),
    .reset_top   (reset_top_skipping),
    .dac_hi      (dac_hi_skipping),
    .dac_lo      (dac_lo_skipping),
    .trim        (trim_skipping),
    .comp_en     (comp_en_skipping),
    .dout        (dout_skipping),
    .valid       (valid_skipping),
    .cal_done    (cal_done_skipping),
    .cal_clip    (cal_clip_skipping)
  );

  assign outputs[1] = {sample_skipping, reset_lower_skipping, reset_top_skipping, dac_hi_skipping, dac_lo_skipping,
                        trim_skipping, comp_en_skipping, dout_skipping, valid_skipping, cal_done_skipping, cal_clip_skipping};

  initial clk = 1'b0;
  always #(PERIOD / 2.0) clk = ~clk;

  // Comparator decisions from a 16-bit LFSR, new at every falling edge
  logic [15:0] lfsr;

  initial lfsr = 16'hACE1;

  always @(negedge clk) begin
    lfsr     <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    comp_out <= lfsr[0];
  end

  // ==========================================================================
  // Counting
  // ==========================================================================

  int unknowns, samples, shown;

  function automatic int unknown_bits(input logic [WIDTH-1:0] value);
    int count;
    count = 0;
    for (int n = 0; n < WIDTH; n++)
      if (value[n] !== 1'b0 && value[n] !== 1'b1) count++;
    return count;
  endfunction

  // Each point adds its unknown bits, and the first few points with any
  // are printed.
  task automatic count_point(input string where);
    int count;
    count = unknown_bits(outputs[0]) + unknown_bits(outputs[1]);
    samples++;
    unknowns += count;
    if (count > 0) begin
      if (shown < 20)
        $display("unknown  %-24s %0d bits, calibrating %b, skipping %b", where, count,
                 outputs[0], outputs[1]);
      shown++;
    end
  endtask

  // ==========================================================================
  // Sequence
  // ==========================================================================

  int power_on;

  initial begin
    rst_n     = 1'b1;
    comp_out  = 1'b0;
    unknowns  = 0;
    samples   = 0;
    shown     = 0;

    // Power-on state, before any edge
    #20;
    power_on = unknown_bits(outputs[0]) + unknown_bits(outputs[1]);

    // Reset asserted in the high phase, away from every edge
    #60 rst_n = 1'b0;
    #1  count_point("at reset");
    repeat (3) begin
      @(posedge clk);
      #1 count_point("in reset, rising edge");
      @(negedge clk);
      #1 count_point("in reset, falling edge");
    end

    // Released in the low phase, then both edges of the calibration, the
    // settling frame and the first conversions
    #10 rst_n = 1'b1;
    #1  count_point("at release");
    for (int n = 1; n <= EDGES; n++) begin
      @(posedge clk);
      #1 count_point($sformatf("rising edge %0d", n));
      @(negedge clk);
      #1 count_point($sformatf("falling edge %0d", n));
    end

    $display("power_on_unknowns = %0d", power_on);
    $display("reset_points = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
