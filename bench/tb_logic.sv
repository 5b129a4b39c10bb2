// ============================================================================
// tb_logic.sv
// Self-checking bench of sar_ctrl around the model
// ============================================================================

`timescale 1ns/1ps

module tb_logic;

  localparam real PERIOD    = 125.0;
  localparam int  K         = 173;
  localparam int  TRIM_INIT = 46;
  localparam int  TRIALS    = 14;

  logic       clk, rst_n, cal_en;
  logic       sample, reset_lower, reset_top, comp_en, comp_out;
  logic       valid, cal_done, cal_clip;
  logic [9:0] dac_hi, dac_lo, dout;
  logic [6:0] trim;
  real        vin_p, vin_n, slope_p, slope_n;

  sar_ctrl #(.TRIM_INIT(TRIM_INIT), .K(K)) controller (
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

  sar_analog analog (
    .clk         (clk),
    .vin_p       (vin_p),
    .vin_n       (vin_n),
    .slope_p     (slope_p),
    .slope_n     (slope_n),
    .sample      (sample),
    .reset_lower (reset_lower),
    .reset_top   (reset_top),
    .comp_en     (comp_en),
    .dac_hi      (dac_hi),
    .dac_lo      (dac_lo),
    .trim        (trim),
    .comp_out    (comp_out)
  );

  initial clk = 1'b0;
  always #(PERIOD / 2.0) clk = ~clk;

  // Comparator offset of the model, and the one that it takes for the
  // second search
  real offset, second_offset;

  task automatic drive(input real difference);
    vin_p   = analog.vcm + difference / 2.0;
    vin_n   = analog.vcm - difference / 2.0;
    slope_p = 0.0;
    slope_n = 0.0;
  endtask

  // ==========================================================================
  // Checks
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
    return sample == 1'b0 && reset_lower == 1'b1 && reset_top == 1'b1
        && dac_hi == 10'd0 && dac_lo == 10'd0 && trim == 7'(TRIM_INIT)
        && comp_en == 1'b0 && dout == 10'd512 && valid == 1'b0
        && cal_done == 1'b0 && cal_clip == 1'b0;
  endfunction

  function automatic string outputs_text();
    return $sformatf("sample=%b lower=%b top=%b hi=%b lo=%b trim=%0d en=%b dout=%0d valid=%b done=%b clip=%b",
                     sample, reset_lower, reset_top, dac_hi, dac_lo, trim,
                     comp_en, dout, valid, cal_done, cal_clip);
  endfunction

  // Harmonic mean of the mid-points K + t1 + 1/2 and K + t2 + 1/2, rounded
  // half up, in integers: a and b are the mid-points in half codes
  function automatic int reference_trim(input int t1, input int t2);
    int a, b, mean;
    a    = 2 * (K + t1) + 1;
    b    = 2 * (K + t2) + 1;
    mean = (2 * a * b + a + b) / (2 * (a + b));
    if (mean - K > 127) return 127;
    if (mean - K < 0)   return 0;
    return mean - K;
  endfunction

  function automatic bit is_clip(input int code);
    return code == 0 || code == 127;
  endfunction

  // ==========================================================================
  // Monitors
  // ==========================================================================

  int  edge_count, release_edge;
  int  overlap_errors, edge_errors, trim_errors, unit_errors, valid_errors;
  int  valid_count;
  bit  converting;
  real last_valid;

  always @(posedge clk) edge_count++;

  always @(dac_hi or dac_lo) begin
    if ((dac_hi & dac_lo) != 10'd0) overlap_errors++;
    if (converting && (dac_hi[0] || dac_lo[0])) unit_errors++;
  end

  // Rising-edge outputs move only while clk is high, reset_lower only while
  // it is low; reset itself is asynchronous and is left out.
  always @(sample or reset_top or comp_en or valid or dout or dac_hi or dac_lo
           or trim or cal_done or cal_clip)
    if (rst_n && !clk) edge_errors++;

  always @(reset_lower)
    if (rst_n && clk) edge_errors++;

  always @(trim)
    if (rst_n && !reset_lower) trim_errors++;

  always @(posedge valid) begin
    if (valid_count > 0 && $realtime - last_valid != 16.0 * PERIOD) valid_errors++;
    last_valid = $realtime;
    valid_count++;
  end

  always @(negedge valid)
    if ($realtime - last_valid != PERIOD) valid_errors++;

  // Last events before each calibration trial
  real t_trim, t_lower, t_top, t_move, t_enable, t_disable;

  always @(trim)                t_trim    = $realtime;
  always @(negedge reset_lower) t_lower   = $realtime;
  always @(negedge reset_top)   t_top     = $realtime;
  always @(posedge comp_en)     t_enable  = $realtime;
  always @(negedge comp_en)     t_disable = $realtime;

  wire moved = (dac_hi | dac_lo) != 10'd0;

  always @(posedge moved) t_move = $realtime;

  task automatic clear_monitors();
    overlap_errors = 0;
    edge_errors    = 0;
    trim_errors    = 0;
    unit_errors    = 0;
    valid_errors   = 0;
    valid_count    = 0;
  endtask

  // ==========================================================================
  // Waits and monitor checks
  // ==========================================================================

  // Waits up to a number of edges for comp_en or sample to rise, or for
  // cal_done to be high
  task automatic wait_for(input int which, input int edges, output bit found);
    bit last, now;
    found = 1'b0;
    last  = which == 0 ? comp_en : sample;
    for (int n = 0; n < edges && !found; n++) begin
      @(posedge clk);
      #1;
      case (which)
        0:       now = comp_en;
        1:       now = cal_done;
        default: now = sample;
      endcase
      found = which == 1 ? now : now && !last;
      last  = now;
    end
  endtask

  task automatic check_monitors(input string name);
    check({name, ": no dac_hi and dac_lo overlap"}, overlap_errors == 0,
          $sformatf("%0d overlaps", overlap_errors));
    check({name, ": outputs change on their own edge"}, edge_errors == 0,
          $sformatf("%0d changes off the edge", edge_errors));
    check({name, ": trim changes only with reset_lower high"}, trim_errors == 0,
          $sformatf("%0d changes with reset_lower low", trim_errors));
  endtask

  // ==========================================================================
  // Calibration
  // ==========================================================================

  int t1_seen, t2_seen, two_high, three_high;

  // Each trial is checked against trial_difference at its code, and the
  // bench runs its own pair of searches beside the controller. With noise
  // on, the decisions of the bench's searches are the majority of the
  // observed votes, and only votes far from the threshold must agree with
  // the model's sign.
  task automatic calibration(input string name, input bit noisy);
    int         code_ref, probe_ref, t1_ref, t2_ref, trial_code, ones;
    int         count, done_edge, timing_errors, expected_trim;
    bit         second_ref, second_seen, expected, decision, keep, found, votes_ok;
    bit         pattern_ok, brackets;
    logic [4:0] votes;
    logic [9:0] hi_first, lo_first;
    real        margin, guard, above, below, first_offset;
    string      timing_text;

    code_ref      = 0;
    probe_ref     = 64;
    second_ref    = 1'b0;
    t1_ref        = 0;
    t2_ref        = 0;
    timing_errors = 0;
    timing_text   = "";
    guard         = 6.0 * analog.noise;
    first_offset  = offset;
    hi_first      = 10'b0001000000;
    lo_first      = 10'b0000111111;

    for (int trial = 0; trial < TRIALS; trial++) begin
      wait_for(0, 64, found);
      if (!found) begin
        check($sformatf("%s: trial %0d", name, trial + 1), 1'b0, "comp_en did not rise");
        return;
      end
      trial_code  = int'(trim);
      second_seen = dac_lo[6];
      pattern_ok  = second_seen ? dac_hi == lo_first && dac_lo == hi_first
                                : dac_hi == hi_first && dac_lo == lo_first;

      // Trial order: trim, then Y, X half a cycle later, the moves a cycle
      // after that, and the first comparison a cycle after the moves
      if (!(t_trim < t_lower && t_top - t_lower == PERIOD / 2.0
            && t_move - t_top == PERIOD && t_enable - t_move == PERIOD)) begin
        if (timing_errors == 0)
          timing_text = $sformatf("trial %0d: trim %.1f, Y %.1f, X %.1f, move %.1f, comp_en %.1f ns",
                                  trial + 1, t_trim, t_lower, t_top, t_move, t_enable);
        timing_errors++;
      end

      // Five votes at the falling edges while comp_en is high
      count = 0;
      votes = 5'b00000;
      for (int n = 0; n < 8; n++) begin
        @(negedge clk);
        #1;
        if (count < 5) votes[count] = comp_out;
        count++;
        @(posedge clk);
        #1;
        if (!comp_en) break;
      end
      if (t_disable - t_enable != 5.0 * PERIOD) begin
        if (timing_errors == 0)
          timing_text = $sformatf("trial %0d: comp_en high for %.1f ns", trial + 1,
                                  t_disable - t_enable);
        timing_errors++;
      end

      margin   = analog.trial_difference(trial_code, second_seen) - offset;
      expected = margin > 0.0;
      ones     = $countones(votes);
      if (noisy) begin
        decision = ones >= 3;
        votes_ok = (margin < guard && margin > -guard) || votes == {5{expected}};
        if (ones == 2) two_high++;
        if (ones == 3) three_high++;
      end else begin
        decision = expected;
        votes_ok = votes == {5{expected}};
      end
      check($sformatf("%s: trial %0d", name, trial + 1),
            trial_code == (code_ref | probe_ref) && second_seen == second_ref
            && pattern_ok && count == 5 && votes_ok,
            $sformatf("search %0d code %0d (expected %0d), votes %b, model %.4f mV",
                      second_seen + 1, trial_code, code_ref | probe_ref, votes,
                      margin * 1e3));

      // The bench's own search
      keep = second_ref ? decision : !decision;
      if (keep) code_ref = code_ref | probe_ref;
      if (probe_ref > 1) begin
        probe_ref = probe_ref >> 1;
      end else if (!second_ref) begin
        t1_ref     = code_ref;
        code_ref   = 0;
        probe_ref  = 64;
        second_ref = 1'b1;
        offset     = second_offset;
        analog.force_offset(offset);
      end else begin
        t2_ref = code_ref;
      end
    end

    wait_for(1, 40, found);
    done_edge = edge_count - release_edge;
    t1_seen   = int'(controller.first_result);
    t2_seen   = int'(controller.code);

    check({name, ": trial timing"}, timing_errors == 0,
          timing_errors == 0 ? "every trial in order" : $sformatf("%0d off, first %s",
                                                                  timing_errors, timing_text));

    // Each result is the last code on its side of the threshold, against the
    // model itself rather than the bench's search
    if (!noisy) begin
      above = analog.trial_difference(t1_ref + 1, 1'b0) - first_offset;
      below = analog.trial_difference(t1_ref, 1'b0) - first_offset;
      brackets = (t1_ref == 0 || below <= 0.0) && (t1_ref == 127 || above > 0.0);
      check({name, ": first search"}, t1_seen == t1_ref && brackets,
            $sformatf("t1 %0d (expected %0d), model %.4f mV there, %s", t1_seen, t1_ref,
                      below * 1e3, t1_ref == 127 ? "top code"
                                   : $sformatf("%.4f mV a code above", above * 1e3)));
      above = analog.trial_difference(t2_ref + 1, 1'b1) - offset;
      below = analog.trial_difference(t2_ref, 1'b1) - offset;
      brackets = (t2_ref == 0 || below > 0.0) && (t2_ref == 127 || above <= 0.0);
      check({name, ": second search"}, t2_seen == t2_ref && brackets,
            $sformatf("t2 %0d (expected %0d), model %.4f mV there, %s", t2_seen, t2_ref,
                      below * 1e3, t2_ref == 127 ? "top code"
                                   : $sformatf("%.4f mV a code above", above * 1e3)));
    end else begin
      check({name, ": searches"}, t1_seen == t1_ref && t2_seen == t2_ref,
            $sformatf("t1 %0d t2 %0d (expected %0d %0d) by majority of the votes",
                      t1_seen, t2_seen, t1_ref, t2_ref));
    end

    expected_trim = reference_trim(t1_ref, t2_ref);
    check({name, ": trim"}, found && trim == 7'(expected_trim),
          $sformatf("trim %0d, harmonic mean of %0d and %0d is %0d", trim, t1_ref, t2_ref,
                    expected_trim));
    check({name, ": cal_done and cal_clip"},
          found && cal_done && done_edge <= 260
          && cal_clip == (is_clip(t1_ref) || is_clip(t2_ref)),
          $sformatf("cal_done %b at edge %0d after release, cal_clip %b", cal_done,
                    done_edge, cal_clip));
  endtask

  // ==========================================================================
  // Conversion
  // ==========================================================================

  int  frame_errors;
  string frame_text;

  function automatic logic [9:0] ideal_mask(input int cycle);
    if (cycle <= 5)  return 10'd0;
    if (cycle <= 14) return ~((10'd1 << (15 - cycle)) - 10'd1);
    return 10'b1111111110;
  endfunction

  // One frame from the rise of sample. The model's own successive
  // approximation of the held charge gives every decision, the capacitor
  // state of every cycle and the code.
  task automatic convert(input string name, input real difference, input int nominal);
    logic [9:0]  hi, lo, code;
    logic [9:0]  hi_ref [16];
    logic [9:0]  lo_ref [16];
    logic [9:0]  hi_seen [16];
    logic [9:0]  lo_seen [16];
    logic [9:0]  decisions;
    logic [15:0] sample_seen, enable_seen, valid_seen, lower_early, lower_late;
    logic [9:0]  result;
    bit          states_ok, pattern_ok, found;
    real         margin, smallest;

    wait_for(2, 40, found);
    if (!found) begin
      check($sformatf("%s: code %0d", name, nominal), 1'b0, "sample did not rise");
      return;
    end
    drive(difference);
    converting = 1'b1;
    smallest   = 1.0;
    code       = 10'd0;
    for (int n = 0; n < 16; n++) begin
      if (n > 0) begin
        @(posedge clk);
        #1;
      end
      sample_seen[n] = sample;
      enable_seen[n] = comp_en;
      valid_seen[n]  = valid;
      lower_early[n] = reset_lower;
      hi_seen[n]     = dac_hi;
      lo_seen[n]     = dac_lo;
      if (n == 15) result = dout;

      // Charges are frozen once sample has fallen
      if (n == 5) begin
        hi = 10'd0;
        lo = 10'd0;
        for (int m = 0; m <= 5; m++) begin
          hi_ref[m] = 10'd0;
          lo_ref[m] = 10'd0;
        end
        for (int k = 0; k < 10; k++) begin
          margin = analog.difference_for(hi, lo) - offset;
          if (margin < smallest && margin > -smallest) smallest = margin < 0.0 ? -margin : margin;
          code[9 - k] = margin > 0.0;
          if (k < 9) begin
            if (margin > 0.0) lo[9 - k] = 1'b1;
            else              hi[9 - k] = 1'b1;
            hi_ref[6 + k] = hi;
            lo_ref[6 + k] = lo;
          end
        end
        hi_ref[15] = hi;
        lo_ref[15] = lo;
      end
      @(negedge clk);
      #1;
      lower_late[n] = reset_lower;
      if (n >= 5 && n <= 14) decisions[14 - n] = comp_out;
    end
    converting = 1'b0;

    states_ok  = 1'b1;
    pattern_ok = 1'b1;
    for (int n = 0; n < 16; n++) begin
      if (hi_seen[n] != hi_ref[n] || lo_seen[n] != lo_ref[n]) states_ok = 1'b0;
      if ((hi_seen[n] | lo_seen[n]) != ideal_mask(n)) pattern_ok = 1'b0;
    end
    check($sformatf("%s: code %0d", name, nominal),
          result == code && decisions == code && states_ok && valid_seen[15],
          $sformatf("dout %0d, model %0d, decisions %b, least residue %.4f mV",
                    result, code, decisions, smallest * 1e3));

    if (!(sample_seen == 16'h001F && lower_early == 16'h001F && lower_late == 16'h800F
          && enable_seen == 16'h7FE0 && valid_seen == 16'h8000 && pattern_ok)) begin
      if (frame_errors == 0)
        frame_text = $sformatf("code %0d: sample %b, reset_lower %b %b, comp_en %b, valid %b",
                               nominal, sample_seen, lower_early, lower_late, enable_seen,
                               valid_seen);
      frame_errors++;
    end
  endtask

  // Inputs of a case in LSB of the model's MSB step at the final trim, each
  // with the code that an ideal converter would give
  real inputs [$];
  int  nominals [$];

  task automatic conversions(input string name);
    real lsb;
    frame_errors = 0;
    frame_text   = "";
    lsb = analog.msb_step() / 256.0;
    foreach (inputs[n]) convert(name, inputs[n] * lsb, nominals[n]);
    check({name, ": frame timing"}, frame_errors == 0,
          frame_errors == 0 ? $sformatf("%0d frames", inputs.size())
                            : $sformatf("%0d of %0d frames off, first %s", frame_errors,
                                        inputs.size(), frame_text));
  endtask

  // Code centres every 32 codes, both ends and beyond full scale
  task automatic add_spread();
    foreach (spread[n]) begin
      inputs.push_back(real'(spread[n]) - 511.5);
      nominals.push_back(spread[n]);
    end
  endtask

  // A quarter LSB either side of every boundary of 32 codes and more, and
  // of the lowest and highest
  task automatic add_boundaries();
    int boundary;
    for (int n = 0; n <= 32; n++) begin
      boundary = n == 0 ? 1 : n == 32 ? 1023 : 32 * n;
      inputs.push_back(real'(boundary) - 512.25);
      nominals.push_back(boundary - 1);
      inputs.push_back(real'(boundary) - 511.75);
      nominals.push_back(boundary);
    end
  endtask

  task automatic add_sparse();
    foreach (sparse[n]) begin
      inputs.push_back(real'(sparse[n]) - 511.5);
      nominals.push_back(sparse[n]);
    end
  endtask

  // ==========================================================================
  // Reset in the middle of a sequence
  // ==========================================================================

  // Asserted 20 ns after the caller's edge, while a trial or a conversion
  // is under way, held for three cycles and released in a low phase
  task automatic reset_pulse(input string name, input bit found);
    #20 rst_n = 1'b0;
    #1;
    check({name, ": outputs at once"}, found && at_reset_values(), outputs_text());
    repeat (3) @(posedge clk);
    #1;
    check({name, ": outputs held"}, at_reset_values(), outputs_text());
    @(negedge clk);
    #10 rst_n = 1'b1;
    release_edge = edge_count;
    clear_monitors();
  endtask

  // ==========================================================================
  // Cases
  // ==========================================================================

  typedef enum {NONE, IN_CALIBRATION, IN_CONVERSION} interrupt_t;
  typedef enum {FULL, SPARSE, NO_CODES} codes_t;
  typedef enum {ANY, FIRST_ABOVE, FIRST_BELOW, CLIP_HIGH, CLIP_LOW, FIRST_CLIPPED,
                SECOND_CLIPPED, TARGETS} order_t;

  localparam int PAIRS = 14;
  localparam int NOISY = 22;
  localparam int CASES = 30;

  string      names      [CASES];
  bit         calibrates [CASES];
  bit         noisy      [CASES];
  real        offsets    [CASES];
  real        seconds    [CASES];
  interrupt_t interrupts [CASES];
  codes_t     code_sets  [CASES];
  order_t     orders     [CASES];
  int         targets    [CASES][2];

  // Offset that ends a search at a code: half way from its trial to the
  // trial a code above, or half a step beyond the top code
  function automatic real beyond(input int code, input bit second);
    real here, above;
    here = analog.trial_difference(code, second);
    if (code < 127) above = analog.trial_difference(code + 1, second);
    else            above = 2.0 * here - analog.trial_difference(code - 1, second);
    return (here + above) / 2.0;
  endfunction

  task automatic define(input int index, input string name, input bit calibrate,
                        input bit noise, input real forced, input real second,
                        input interrupt_t interrupt, input codes_t codes,
                        input order_t order);
    names[index]      = name;
    calibrates[index] = calibrate;
    noisy[index]      = noise;
    offsets[index]    = forced;
    seconds[index]    = second;
    interrupts[index] = interrupt;
    code_sets[index]  = codes;
    orders[index]     = order;
  endtask

  string parameters, name;
  int    spread [];
  int    sparse [];
  bit    found, order_ok;
  int    edges, seed;
  real   threshold;

  initial begin
    rst_n      = 1'b1;
    cal_en     = 1'b1;
    offset     = 0.0;
    t_trim     = 0.0;
    t_lower    = 0.0;
    t_top      = 0.0;
    t_move     = 0.0;
    t_enable   = 0.0;
    t_disable  = 0.0;
    two_high   = 0;
    three_high = 0;
    if (!$value$plusargs("params=%s", parameters)) $fatal(1, "tb_logic: no +params=");
    analog.read_parameters(parameters);
    drive(0.0);

    spread = new [36];
    spread[0] = -40;
    spread[1] = 0;
    for (int n = 0; n < 32; n++) spread[n + 2] = 16 + 32 * n;
    spread[34] = 1023;
    spread[35] = 1063;
    sparse = '{0, 96, 252, 388, 511, 512, 636, 772, 928, 1023};

    // Offsets of plus and minus 5 mV give unequal search results in both
    // orders, and 100 mV lies far beyond the reach of the trim.
    define(0,  "nominal",        1'b1, 1'b0,  0.0,    0.0,    NONE,     FULL,     ANY);
    define(1,  "offset +5 mV",   1'b1, 1'b0,  5.0e-3, 5.0e-3, NONE,     SPARSE,   FIRST_ABOVE);
    define(2,  "offset -5 mV",   1'b1, 1'b0, -5.0e-3, -5.0e-3, NONE,    SPARSE,   FIRST_BELOW);
    define(3,  "offset +1.5 mV", 1'b1, 1'b0,  1.5e-3, 1.5e-3, NONE,     NO_CODES, FIRST_ABOVE);
    define(4,  "offset -8.8 mV", 1'b1, 1'b0, -8.8e-3, -8.8e-3, NONE,    NO_CODES, FIRST_BELOW);
    define(5,  "offset +100 mV", 1'b1, 1'b0,  0.1,    0.1,    NONE,     SPARSE,   CLIP_HIGH);
    define(6,  "offset -100 mV", 1'b1, 1'b0, -0.1,   -0.1,    NONE,     SPARSE,   CLIP_LOW);
    define(7,  "cal_en low",     1'b0, 1'b0,  0.0,    0.0,    NONE,     SPARSE,   ANY);
    define(8,  "reset in calibration", 1'b1, 1'b0, 5.0e-3, 5.0e-3, IN_CALIBRATION, SPARSE,
           FIRST_ABOVE);
    define(9,  "reset in conversion", 1'b1, 1'b0, -5.0e-3, -5.0e-3, IN_CONVERSION, SPARSE,
           FIRST_BELOW);

    // One search clipped alone, at each end. The offset moves between the
    // searches, because the reach of this array is too even for a single
    // offset to clip one search and not the other.
    define(10, "first search at 127 alone",  1'b1, 1'b0,  0.1,  0.0, NONE, NO_CODES,
           FIRST_CLIPPED);
    define(11, "first search at 0 alone",    1'b1, 1'b0, -0.1,  0.0, NONE, NO_CODES,
           FIRST_CLIPPED);
    define(12, "second search at 127 alone", 1'b1, 1'b0,  0.0, -0.1, NONE, NO_CODES,
           SECOND_CLIPPED);
    define(13, "second search at 0 alone",   1'b1, 1'b0,  0.0,  0.1, NONE, NO_CODES,
           SECOND_CLIPPED);

    // Search results set by the offset of each search, which sits half a
    // trim step beyond the trial at the target code, in pairs that give the
    // harmonic mean its roundings and ends
    targets[PAIRS]     = '{29, 106};
    targets[PAIRS + 1] = '{106, 29};
    targets[PAIRS + 2] = '{14, 50};
    targets[PAIRS + 3] = '{50, 14};
    targets[PAIRS + 4] = '{1, 126};
    targets[PAIRS + 5] = '{126, 1};
    targets[PAIRS + 6] = '{0, 0};
    targets[PAIRS + 7] = '{127, 127};
    for (int n = PAIRS; n < NOISY; n++)
      define(n, $sformatf("searches at %0d and %0d", targets[n][0], targets[n][1]), 1'b1,
             1'b0, 0.0, 0.0, NONE, NO_CODES, TARGETS);

    // Majority of five with comparator noise: the offset sits on the
    // threshold of the first trial of a search, so that its votes split.
    for (int n = NOISY; n < CASES; n++)
      define(n, $sformatf("noise seed %0d", n - NOISY + 1), 1'b1, 1'b1, 0.0, 0.0, NONE,
             NO_CODES, ANY);

    for (int index = 0; index < CASES; index++) begin
      name = names[index];
      seed = noisy[index] ? index - NOISY + 1 : 1;

      // Reset released in a low phase, so that edge counts start cleanly
      @(negedge clk);
      rst_n  = 1'b0;
      cal_en = calibrates[index];
      analog.draw(seed, 0.0, noisy[index]);
      offset        = offsets[index];
      second_offset = seconds[index];
      if (orders[index] == TARGETS) begin
        offset        = beyond(targets[index][0], 1'b0);
        second_offset = beyond(targets[index][1], 1'b1);
      end
      if (noisy[index]) begin
        offset        = analog.trial_difference(64, seed % 2 == 0);
        second_offset = offset;
      end
      analog.force_offset(offset);
      drive(0.0);
      repeat (2) @(negedge clk);
      #10;
      rst_n        = 1'b1;
      release_edge = edge_count;
      clear_monitors();

      // During the comparisons of the sixth trial, or of the first
      // conversion after calibration
      if (interrupts[index] == IN_CALIBRATION) begin
        repeat (6) wait_for(0, 64, found);
        repeat (2) @(negedge clk);
        reset_pulse(name, found);
      end else if (interrupts[index] == IN_CONVERSION) begin
        wait_for(1, 300, found);
        if (found) wait_for(2, 40, found);
        repeat (8) @(posedge clk);
        reset_pulse(name, found);
      end

      if (calibrates[index]) begin
        calibration(name, noisy[index]);
      end else begin
        wait_for(1, 8, found);
        edges = edge_count - release_edge;
        check({name, ": cal_done at once"},
              found && edges <= 4 && trim == 7'(TRIM_INIT) && !cal_clip && !comp_en,
              $sformatf("edge %0d, %s", edges, outputs_text()));
        wait_for(2, 40, found);
        edges = edge_count - release_edge;
        check({name, ": first sample a frame later"}, found && edges == 19,
              $sformatf("sample rose at edge %0d after release", edges));
      end

      case (orders[index])
        FIRST_ABOVE:    order_ok = t1_seen > t2_seen;
        FIRST_BELOW:    order_ok = t1_seen < t2_seen;
        CLIP_HIGH:      order_ok = t1_seen == 127 && t2_seen == 0;
        CLIP_LOW:       order_ok = t1_seen == 0 && t2_seen == 127;
        FIRST_CLIPPED:  order_ok = is_clip(t1_seen) && !is_clip(t2_seen);
        SECOND_CLIPPED: order_ok = !is_clip(t1_seen) && is_clip(t2_seen);
        TARGETS:        order_ok = t1_seen == targets[index][0]
                                && t2_seen == targets[index][1];
        default:        order_ok = 1'b1;
      endcase
      if (orders[index] != ANY)
        check({name, ": order of the search results"}, order_ok,
              $sformatf("t1 %0d, t2 %0d, %s", t1_seen, t2_seen, orders[index].name()));

      if (code_sets[index] != NO_CODES) begin
        inputs.delete();
        nominals.delete();
        if (code_sets[index] == FULL) begin
          add_spread();
          add_boundaries();
        end else begin
          add_sparse();
        end
        conversions(name);
        check({name, ": trim held over conversions"},
              trim == (calibrates[index] ? 7'(reference_trim(t1_seen, t2_seen))
                                         : 7'(TRIM_INIT)),
              $sformatf("trim %0d", trim));
        check({name, ": calibration unit at vcm in conversion"}, unit_errors == 0,
              $sformatf("%0d changes of bit 0", unit_errors));
        check({name, ": valid every 16 cycles"},
              valid_errors == 0 && valid_count >= inputs.size(),
              $sformatf("%0d strobes, %0d off", valid_count, valid_errors));
      end
      check_monitors(name);
    end

    check("noise: split votes of two and three", two_high > 0 && three_high > 0,
          $sformatf("%0d trials with two votes high, %0d with three", two_high, three_high));

    $display("bench_checks = %0d", passed + failed);
    $display("bench_failures = %0d", failed);
    $finish;
  end

  // Watchdog, in simulated time
  initial begin
    #20ms;
    check("watchdog", 1'b0, "bench did not finish in 20 ms");
    $display("bench_checks = %0d", passed + failed);
    $display("bench_failures = %0d", failed);
    $finish;
  end

endmodule
