// ============================================================================
// tb_sar_ctrl.sv
// Self-checking Icarus testbench of sar_ctrl
// ============================================================================

`timescale 1ns/1ps

module tb_sar_ctrl;

  localparam real PERIOD    = 125.0;
  localparam int  K         = 173;
  localparam int  TRIM_INIT = 46;

  // Bridge model of bench trim at tt_1v80_27 on the extracted core, D = 0
  // at code 45.5
  localparam real BRIDGE_ZERO = 45.5;

  // The same at the corners that hold the zero highest and lowest, with K
  // from D(0) and the zero (K = -32 zero / D(0))
  localparam real BRIDGE_K_FAST    = 186.0;
  localparam real BRIDGE_ZERO_FAST = 47.1;
  localparam real BRIDGE_K_SLOW    = 162.0;
  localparam real BRIDGE_ZERO_SLOW = 43.8;

  // Calibration budget on D
  localparam real RESIDUE   = 0.15;

  typedef enum {ANSWER_ONE, ANSWER_ZERO, TARGETS, BRIDGE, IDEAL} model_t;

  logic       clk, rst_n, comp_out, cal_en;
  logic       sample, reset_lower, reset_top, comp_en, valid, cal_done, cal_clip;
  logic [9:0] dac_hi, dac_lo, dout;
  logic [6:0] trim;

  sar_ctrl #(.TRIM_INIT(TRIM_INIT), .K(K)) dut (
    .clk         (clk),
    .rst_n       (rst_n),
    .comp_out    (comp_out),
    .cal_en      (cal_en),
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

  initial clk = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  // ==========================================================================
  // Comparator and array models
  // ==========================================================================

  model_t     model;
  int         target_first, target_second;
  logic [4:0] flip_votes;
  int         vote;
  real        offset, vin, held;

  // D = 32 - 32 (K + zero) / (K + code), K of the controller or of a corner
  real bridge_k, bridge_zero;

  function automatic real bridge_error(input int code);
    return 32.0 - 32.0 * (bridge_k + bridge_zero) / (bridge_k + code);
  endfunction

  function automatic logic first_move();
    return dac_hi[6] && dac_lo[0];
  endfunction

  function automatic logic second_move();
    return dac_lo[6] && dac_hi[0];
  endfunction

  function automatic logic decision();
    real v;
    case (model)
      ANSWER_ONE:  return 1'b1;
      ANSWER_ZERO: return 1'b0;
      TARGETS:
        if (first_move())       return trim > target_first;
        else if (second_move()) return trim <= target_second;
        else                    return 1'b0;
      BRIDGE:
        if (first_move())       return bridge_error(trim) + offset > 0.0;
        else if (second_move()) return -bridge_error(trim) + offset > 0.0;
        else                    return 1'b0;
      IDEAL: begin
        // Vcm-based array in LSB, bit k of dac_hi and dac_lo weighs 2^(k-1)
        v = held;
        for (int k = 1; k <= 9; k++)
          v = v + (real'(dac_hi[k]) - real'(dac_lo[k])) * (2.0 ** (k - 1));
        return v > 0.0;
      end
      default: return 1'b0;
    endcase
  endfunction

  always @(negedge sample) held = vin;

  // The latch output settles 20 ns into the low phase and holds otherwise.
  // flip_votes inverts chosen comparisons of each trial, as noise would.
  always @(negedge clk)
    if (comp_en === 1'b1) begin
      comp_out <= #20 decision() ^ (vote < 5 && flip_votes[vote]);
      vote = vote + 1;
    end else begin
      vote = 0;
    end

  // ==========================================================================
  // Monitors
  // ==========================================================================

  int  edge_count, release_edge;
  int  overlap_errors, edge_errors, trim_errors, bit0_errors, sample_errors;
  int  comparisons, valid_count, valid_errors;
  bit  converting;
  real last_valid;

  always @(posedge clk) edge_count++;

  // First events of a calibration, for the trial order
  bit  tracing;
  real t_trim, t_lower, t_top, t_move, t_enable, t_disable;

  always @(trim)
    if (tracing && t_trim < 0.0) t_trim = $realtime;

  always @(negedge reset_lower)
    if (tracing && t_lower < 0.0) t_lower = $realtime;

  always @(negedge reset_top)
    if (tracing && t_top < 0.0) t_top = $realtime;

  always @(dac_hi or dac_lo)
    if (tracing && t_move < 0.0 && (dac_hi | dac_lo) !== 10'd0) t_move = $realtime;

  always @(posedge comp_en)
    if (tracing && t_enable < 0.0) t_enable = $realtime;

  always @(negedge comp_en)
    if (tracing && t_enable >= 0.0 && t_disable < 0.0) t_disable = $realtime;

  always @(negedge clk)
    if (comp_en === 1'b1 && cal_done !== 1'b1) comparisons++;

  always @(dac_hi or dac_lo) begin
    if ((dac_hi & dac_lo) !== 10'd0) overlap_errors++;
    if (converting && (dac_hi[0] !== 1'b0 || dac_lo[0] !== 1'b0)) bit0_errors++;
  end

  always @(sample or reset_top or comp_en or valid or dout or dac_hi or dac_lo
           or trim or cal_done or cal_clip)
    if (rst_n === 1'b1 && clk !== 1'b1) edge_errors++;

  always @(reset_lower)
    if (rst_n === 1'b1 && clk !== 1'b0) edge_errors++;

  always @(trim)
    if (rst_n === 1'b1 && reset_lower !== 1'b1) trim_errors++;

  always @(posedge sample)
    if (cal_done !== 1'b1) sample_errors++;

  always @(posedge valid) begin
    if (valid_count > 0 && $realtime - last_valid != 16.0 * PERIOD) valid_errors++;
    last_valid = $realtime;
    valid_count++;
  end

  always @(negedge valid)
    if ($realtime - last_valid != PERIOD) valid_errors++;

  // ==========================================================================
  // Checking
  // ==========================================================================

  int passed, failed;

  task automatic check(input string name, input bit condition, input string detail);
    if (condition) begin
      passed++;
      $display("pass  %-44s %s", name, detail);
    end else begin
      failed++;
      $display("FAIL  %-44s %s", name, detail);
    end
  endtask

  function automatic bit at_reset_values();
    return sample === 1'b0 && reset_lower === 1'b1 && reset_top === 1'b1
        && dac_hi === 10'd0 && dac_lo === 10'd0 && trim === 7'(TRIM_INIT)
        && comp_en === 1'b0 && dout === 10'd512 && valid === 1'b0
        && cal_done === 1'b0 && cal_clip === 1'b0;
  endfunction

  function automatic string outputs_text();
    return $sformatf("sample=%b lower=%b top=%b hi=%b lo=%b trim=%0d en=%b dout=%0d valid=%b done=%b clip=%b",
                     sample, reset_lower, reset_top, dac_hi, dac_lo, trim,
                     comp_en, dout, valid, cal_done, cal_clip);
  endfunction

  // Harmonic mean of K + t1 + 1/2 and K + t2 + 1/2, rounded half up
  function automatic int reference_trim(input int t1, input int t2);
    real a, b;
    int  t;
    a = K + t1 + 0.5;
    b = K + t2 + 0.5;
    t = $rtoi($floor(2.0 * a * b / (a + b) + 0.5)) - K;
    if (t < 0)   t = 0;
    if (t > 127) t = 127;
    return t;
  endfunction

  function automatic bit is_clip(input int code);
    return code == 0 || code == 127;
  endfunction

  // ==========================================================================
  // Sequences
  // ==========================================================================

  // Reset is released in the low phase, so edge counts start cleanly.
  task automatic restart(input logic calibrate);
    @(negedge clk);
    rst_n  = 1'b0;
    cal_en = calibrate;
    @(negedge clk);
    #10;
    rst_n          = 1'b1;
    release_edge   = edge_count;
    overlap_errors = 0;
    edge_errors    = 0;
    trim_errors    = 0;
    sample_errors  = 0;
    comparisons    = 0;
    valid_count    = 0;
    valid_errors   = 0;
  endtask

  task automatic wait_calibration(output int edges);
    while (cal_done !== 1'b1 && edge_count - release_edge < 400) begin
      @(posedge clk);
      #1;
    end
    edges = edge_count - release_edge;
  endtask

  task automatic run_targets(input int t1, input int t2);
    int    edges, expected;
    string name;
    if (flip_votes == 5'd0) name = "mean";
    else                    name = $sformatf("votes %b", flip_votes);
    model         = TARGETS;
    target_first  = t1;
    target_second = t2;
    restart(1'b1);
    wait_calibration(edges);
    expected = reference_trim(t1, t2);
    check($sformatf("%s t1=%0d t2=%0d", name, t1, t2),
          cal_done === 1'b1 && dut.first_result == t1 && dut.code == t2
          && trim == expected && cal_clip === (is_clip(t1) || is_clip(t2)),
          $sformatf("searches %0d %0d, trim %0d, expected %0d, clip %b",
                    dut.first_result, dut.code, trim, expected, cal_clip));
  endtask

  task automatic run_constant(input model_t answer, input int t1, input int t2);
    int    edges, done_edge, start_edge;
    string name;
    name  = answer == ANSWER_ONE ? "comparator at 1" : "comparator at 0";
    model = answer;
    restart(1'b1);
    wait_calibration(edges);
    done_edge = edges;
    check({name, ": both searches clip"},
          dut.first_result == t1 && dut.code == t2,
          $sformatf("t1 %0d, t2 %0d", dut.first_result, dut.code));
    check({name, ": cal_clip and trim"},
          cal_done === 1'b1 && cal_clip === 1'b1 && trim == reference_trim(t1, t2),
          $sformatf("clip %b, trim %0d", cal_clip, trim));
    check({name, ": cal_done within 260 edges"},
          cal_done === 1'b1 && done_edge <= 260,
          $sformatf("rose at edge %0d after release", done_edge));
    check({name, ": five comparisons per trial"}, comparisons == 70,
          $sformatf("%0d comparisons in 14 trials", comparisons));
    // Frames start at edge 3, after the two edges of the reset synchroniser.
    @(posedge sample);
    start_edge = edge_count - release_edge;
    check({name, ": conversions on next frame"},
          sample_errors == 0 && start_edge > done_edge
          && start_edge - done_edge <= 16 && (start_edge - 3) % 16 == 0,
          $sformatf("first sample at edge %0d, %0d samples before cal_done",
                    start_edge, sample_errors));
  endtask

  task automatic check_trial();
    check("trial: trim set before Y release",
          t_trim >= 0.0 && t_trim < t_lower && trim_errors == 0,
          $sformatf("trim set %.1f ns before reset_lower falls", t_lower - t_trim));
    check("trial: X released one edge after Y", t_top - t_lower == PERIOD / 2.0,
          $sformatf("reset_top falls %.1f ns after reset_lower", t_top - t_lower));
    check("trial: full cycle before first comparison",
          t_move > t_top && t_enable - t_move >= PERIOD,
          $sformatf("move %.1f ns after X release, comp_en %.1f ns after move",
                    t_move - t_top, t_enable - t_move));
    check("trial: five comparisons", t_disable - t_enable == 5.0 * PERIOD,
          $sformatf("comp_en high for %.1f ns", t_disable - t_enable));
  endtask

  task automatic run_bridge(input real vos);
    int  edges;
    real x1, x2, residue;
    model  = BRIDGE;
    offset = vos;
    restart(1'b1);
    tracing   = 1'b1;
    t_trim    = -1.0;
    t_lower   = -1.0;
    t_top     = -1.0;
    t_move    = -1.0;
    t_enable  = -1.0;
    t_disable = -1.0;
    wait_calibration(edges);
    tracing = 1'b0;
    x1 = 32.0 * (bridge_k + bridge_zero) / (32.0 + vos) - bridge_k;
    x2 = 32.0 * (bridge_k + bridge_zero) / (32.0 - vos) - bridge_k;
    check($sformatf("bridge K=%.0f Vos=%+.1f: searches", bridge_k, vos),
          cal_done === 1'b1 && dut.first_result - x1 <= 1.0 && x1 - dut.first_result <= 1.0
          && dut.code - x2 <= 1.0 && x2 - dut.code <= 1.0,
          $sformatf("t1 %0d at D=-Vos %.2f, t2 %0d at D=+Vos %.2f",
                    dut.first_result, x1, dut.code, x2));
    check($sformatf("bridge K=%.0f Vos=%+.1f: trim", bridge_k, vos),
          cal_done === 1'b1 && trim >= bridge_zero - 1.0 && trim <= bridge_zero + 1.0,
          $sformatf("trim %0d, D there %+.3f LSB, D=0 at %.2f",
                    trim, bridge_error(trim), bridge_zero));
    residue = bridge_error(trim);
    check($sformatf("bridge K=%.0f Vos=%+.1f: residue", bridge_k, vos),
          cal_done === 1'b1 && cal_clip === 1'b0
          && residue <= RESIDUE && residue >= -RESIDUE,
          $sformatf("D %+.3f LSB at trim %0d, limit %.2f, clip %b",
                    residue, trim, RESIDUE, cal_clip));
  endtask

  task automatic convert_pair(input int code);
    int first, second;
    vin = code - 511.5;
    @(posedge valid);
    #1 first = dout;
    @(posedge valid);
    #1 second = dout;
    check($sformatf("convert code %0d", code), first == code && second == code,
          $sformatf("dout %0d then %0d", first, second));
  endtask

  task automatic check_frame();
    logic [15:0] sample_seen, enable_seen, valid_seen, lower_early, lower_late;
    logic [9:0]  switched [16];
    logic [9:0]  expected;
    bit          pattern_ok;
    @(posedge sample);
    for (int n = 0; n < 16; n++) begin
      if (n > 0) @(posedge clk);
      #1;
      sample_seen[n] = sample;
      enable_seen[n] = comp_en;
      valid_seen[n]  = valid;
      lower_early[n] = reset_lower;
      switched[n]    = dac_hi | dac_lo;
      @(negedge clk);
      #1 lower_late[n] = reset_lower;
    end
    pattern_ok = 1'b1;
    for (int n = 0; n < 16; n++) begin
      if (n <= 5)       expected = 10'd0;
      else if (n <= 14) expected = ~((10'd1 << (15 - n)) - 10'd1);
      else              expected = 10'b1111111110;
      if (switched[n] !== expected) pattern_ok = 1'b0;
    end
    check("frame: sample in cycles 0-4", sample_seen === 16'h001F,
          $sformatf("%b", sample_seen));
    check("frame: reset_lower falls mid 4, rises mid 15",
          lower_early === 16'h001F && lower_late === 16'h800F,
          $sformatf("first halves %b, second halves %b", lower_early, lower_late));
    check("frame: comp_en in cycles 5-14", enable_seen === 16'h7FE0,
          $sformatf("%b", enable_seen));
    check("frame: valid in cycle 15", valid_seen === 16'h8000,
          $sformatf("%b", valid_seen));
    check("frame: one capacitor per decision", pattern_ok,
          $sformatf("cycle 6 %b, cycle 14 %b", switched[6], switched[14]));
    @(posedge clk);
    #1;
    check("frame: next conversion follows at once",
          sample === 1'b1 && dac_hi === 10'd0 && dac_lo === 10'd0, outputs_text());
  endtask

  // ==========================================================================
  // Test sequence
  // ==========================================================================

  int edges;

  initial begin
    rst_n      = 1'b1;
    cal_en     = 1'b1;
    comp_out   = 1'b0;
    model      = ANSWER_ZERO;
    flip_votes = 5'b00000;
    tracing    = 1'b0;
    vin        = 0.0;
    offset     = 0.0;

    // Reset from unknown state
    #30 rst_n = 1'b0;
    #1;
    check("reset from unknown state",
          at_reset_values() && ^{sample, reset_lower, reset_top, dac_hi, dac_lo, trim,
                                 comp_en, dout, valid, cal_done, cal_clip} !== 1'bx,
          outputs_text());

    // Harmonic mean arithmetic
    run_targets(29, 106);
    run_targets(106, 29);
    run_targets(40, 62);
    run_targets(62, 40);
    run_targets(14, 50);
    run_targets(50, 14);
    run_targets(15, 57);
    run_targets(57, 15);
    run_targets(1, 126);
    run_targets(126, 1);
    run_targets(0, 127);
    run_targets(127, 0);
    run_targets(0, 0);
    run_targets(127, 127);
    flip_votes = 5'b00011;
    run_targets(40, 62);
    flip_votes = 5'b11000;
    run_targets(62, 40);
    flip_votes = 5'b10100;
    run_targets(29, 106);
    flip_votes = 5'b00000;
    begin
      int sweep_failed, sweep_runs;
      sweep_failed = failed;
      sweep_runs   = 0;
      for (int t1 = 0; t1 < 128; t1 += 9)
        for (int t2 = 4; t2 < 128; t2 += 9) begin
          model         = TARGETS;
          target_first  = t1;
          target_second = t2;
          restart(1'b1);
          wait_calibration(edges);
          sweep_runs++;
          if (!(dut.first_result == t1 && dut.code == t2
                && trim == reference_trim(t1, t2)))
            sweep_failed++;
        end
      check("mean sweep", sweep_failed == failed,
            $sformatf("%0d pairs, %0d wrong", sweep_runs, sweep_failed - failed));
    end

    // Clipped searches and calibration time
    run_constant(ANSWER_ONE, 0, 127);
    run_constant(ANSWER_ZERO, 127, 0);

    // Bridge with comparator offset
    bridge_k    = K;
    bridge_zero = BRIDGE_ZERO;
    run_bridge(3.5);
    check_trial();
    run_bridge(-3.5);
    run_bridge(6.2);
    run_bridge(-6.2);
    run_bridge(-6.0);
    run_bridge(-1.0);
    run_bridge(0.0);
    run_bridge(1.0);
    run_bridge(6.0);

    // Corners whose K and zero differ from the controller's (bench trim,
    // ff_1v98_125 and ss_1v62_125), with 4 sigma of the 3.5 mV offset
    bridge_k    = BRIDGE_K_FAST;
    bridge_zero = BRIDGE_ZERO_FAST;
    run_bridge(6.6);
    run_bridge(-6.6);
    bridge_k    = BRIDGE_K_SLOW;
    bridge_zero = BRIDGE_ZERO_SLOW;
    run_bridge(6.6);
    run_bridge(-6.6);
    check("calibration: no dac_hi and dac_lo overlap", overlap_errors == 0,
          $sformatf("%0d overlaps", overlap_errors));
    check("calibration: outputs change on their edge", edge_errors == 0,
          $sformatf("%0d changes off the edge", edge_errors));

    // Conversions without calibration
    model = IDEAL;
    restart(1'b0);
    wait_calibration(edges);
    check("cal_en low: cal_done at once",
          cal_done === 1'b1 && edges <= 4 && trim == TRIM_INIT && cal_clip === 1'b0
          && sample === 1'b0,
          $sformatf("edge %0d, %s", edges, outputs_text()));
    converting = 1'b1;
    @(posedge valid);
    #1;
    convert_pair(96);
    convert_pair(252);
    convert_pair(388);
    convert_pair(636);
    convert_pair(772);
    convert_pair(928);
    convert_pair(0);
    convert_pair(511);
    convert_pair(512);
    convert_pair(1023);
    check_frame();
    converting = 1'b0;
    check("conversion: valid every 16 cycles", valid_errors == 0 && valid_count >= 20,
          $sformatf("%0d strobes, %0d off", valid_count, valid_errors));
    check("conversion: calibration unit at Vcm", bit0_errors == 0,
          $sformatf("%0d changes of bit 0", bit0_errors));
    check("conversion: no dac_hi and dac_lo overlap", overlap_errors == 0,
          $sformatf("%0d overlaps", overlap_errors));
    check("conversion: outputs change on their edge", edge_errors == 0 && trim_errors == 0,
          $sformatf("%0d off the edge, %0d trim changes with reset_lower low",
                    edge_errors, trim_errors));

    // Reset during calibration
    model = BRIDGE;
    restart(1'b1);
    repeat (100) @(posedge clk);
    #3 rst_n = 1'b0;
    #1;
    check("reset during calibration", at_reset_values(), outputs_text());

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish(0);
  end

  // Watchdog, in simulated time
  initial begin
    #20ms;
    failed++;
    $display("FAIL  %-44s %s", "watchdog", "bench did not finish in 20 ms");
    $display("%0d passed, %0d failed", passed, failed);
    $fatal(1);
  end

endmodule
