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

  // One controller calibrates, the other skips calibration. Every output
  // bit has its own place in one vector of each.
  wire [WIDTH-1:0] calibrating, skipping;

  sar_ctrl calibrating_controller (
    .clk         (clk),
    .rst_n       (rst_n),
    .comp_out    (comp_out),
    .cal_en      (1'b1),
    .sample      (calibrating[43]),
    .reset_lower (calibrating[42]),
    .reset_top   (calibrating[41]),
    .dac_hi      (calibrating[40:31]),
    .dac_lo      (calibrating[30:21]),
    .trim        (calibrating[20:14]),
    .comp_en     (calibrating[13]),
    .dout        (calibrating[12:3]),
    .valid       (calibrating[2]),
    .cal_done    (calibrating[1]),
    .cal_clip    (calibrating[0])
  );

  sar_ctrl skipping_controller (
    .clk         (clk),
    .rst_n       (rst_n),
    .comp_out    (comp_out),
    .cal_en      (1'b0),
    .sample      (skipping[43]),
    .reset_lower (skipping[42]),
    .reset_top   (skipping[41]),
    .dac_hi      (skipping[40:31]),
    .dac_lo      (skipping[30:21]),
    .trim        (skipping[20:14]),
    .comp_en     (skipping[13]),
    .dout        (skipping[12:3]),
    .valid       (skipping[2]),
    .cal_done    (skipping[1]),
    .cal_clip    (skipping[0])
  );

  // The clock starts high, so that the first falling edge comes after every
  // initial block has run.
  initial clk = 1'b1;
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
    count = unknown_bits(calibrating) + unknown_bits(skipping);
    samples++;
    unknowns += count;
    if (count > 0) begin
      if (shown < 20)
        $display("unknown  %-24s %0d bits, calibrating %b, skipping %b", where, count,
                 calibrating, skipping);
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
    power_on = unknown_bits(calibrating) + unknown_bits(skipping);

    // Reset asserted in a low phase, away from every edge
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
