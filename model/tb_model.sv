// ============================================================================
// tb_model.sv
// Converter model runs: calibration, ramp, sine and DC inputs
// ============================================================================

`timescale 1ns/1ps

module tb_model;

  localparam real PERIOD = 125.0;
  localparam real FRAME  = 16.0 * PERIOD;
  localparam real PI     = 3.141592653589793;

  logic       clk, rst_n, cal_en;
  logic       sample, reset_lower, reset_top, comp_en, comp_out;
  logic       valid, cal_done, cal_clip;
  logic [9:0] dac_hi, dac_lo, dout;
  logic [6:0] trim, trim_used, trim_held;
  bit         hold_trim;
  real        vin_p, vin_n, slope_p, slope_n;

  sar_ctrl controller (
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
    .trim        (trim_used),
    .comp_out    (comp_out)
  );

  // A held trim code stands in for the controller's, so that the array
  // can be compared with another run at that run's code
  assign trim_used = hold_trim ? trim_held : trim;

  initial clk = 1'b0;
  always #(PERIOD / 2.0) clk = ~clk;

  // -------------------------------------------------------------------------
  // Input
  // -------------------------------------------------------------------------

  // Differential input and its slope in V/us, about vcm
  typedef enum {RAMP, SINE, LEVELS, NONE} shape_t;

  shape_t shape;
  real    start_time, ramp_from, ramp_rate, amplitude, frequency, phase;
  real    levels [0:63];
  int     level_count, level_index;

  task automatic drive(input real difference, input real slope);
    vin_p   = analog.vcm + difference / 2.0;
    vin_n   = analog.vcm - difference / 2.0;
    slope_p = slope / 2.0;
    slope_n = -slope / 2.0;
  endtask

  // Updated at every rising edge, which is where the sampling switch opens
  always @(posedge clk) begin
    real t;
    t = ($realtime - start_time) * 1e-3;
    case (shape)
      RAMP:   drive(ramp_from + ramp_rate * t, ramp_rate);
      SINE:   drive(amplitude * $sin(2.0 * PI * frequency * t + phase),
                    amplitude * 2.0 * PI * frequency * $cos(2.0 * PI * frequency * t + phase));
      LEVELS: drive(levels[level_index], 0.0);
      default: drive(0.0, 0.0);
    endcase
  end

  // -------------------------------------------------------------------------
  // Run
  // -------------------------------------------------------------------------

  string  parameters, output_path, run, level_text;
  int     seed, count, calibrate, out, noise_on, hits, residues, held;
  real    coefficient, forced, fullscale, margin;
  bit     force_on;

  // Each calibration trial: search, trim code and the model's differential
  // top plate after the move, offset not included. Y is released while X is
  // still held, which is a trial and never a conversion.
  always @(negedge reset_lower)
    if (reset_top && out != 0)
      $fdisplay(out, "trial %0d %0d %.6e", controller.second_search, trim,
                analog.trial_difference(int'(trim), controller.second_search));

  // Residue before each decision of the recorded conversions, droop
  // included, offset and noise not
  always @(negedge clk)
    if (residues != 0 && shape != NONE && comp_en && out != 0)
      $fdisplay(out, "residue %.9e", analog.input_difference());

  task automatic record_calibration();
    $fdisplay(out, "calibration %0d %0d %0d %0d %0d", controller.first_result,
              controller.code, trim_used, cal_clip, cal_done);
    $fdisplay(out, "offset %.6e", analog.offset);
    $fdisplay(out, "bridge_error %.6f", analog.bridge_error());
    $fdisplay(out, "msb_step %.9f", analog.msb_step());
  endtask

  initial begin
    if (!$value$plusargs("params=%s", parameters)) $fatal(1, "tb_model: no +params=");
    if (!$value$plusargs("out=%s", output_path))   $fatal(1, "tb_model: no +out=");
    if (!$value$plusargs("run=%s", run))           $fatal(1, "tb_model: no +run=");
    if (!$value$plusargs("seed=%d", seed))         seed = 1;
    if (!$value$plusargs("coefficient=%f", coefficient)) coefficient = 0.47;
    if (!$value$plusargs("calibrate=%d", calibrate)) calibrate = 1;
    if (!$value$plusargs("noise=%d", noise_on))   noise_on = 1;
    if (!$value$plusargs("hits=%d", hits))         hits = 32;
    if (!$value$plusargs("residues=%d", residues)) residues = 0;
    hold_trim = $value$plusargs("trim=%d", held);
    if (hold_trim && (held < 0 || held > 127)) $fatal(1, "tb_model: trim %0d is not a code", held);
    if (hold_trim && calibrate != 0) $fatal(1, "tb_model: +trim= needs +calibrate=0");
    trim_held = 7'(held);
    force_on = $value$plusargs("offset=%f", forced);

    analog.read_parameters(parameters);
    analog.draw(seed, coefficient, noise_on != 0);
    if (force_on) analog.force_offset(forced);

    out = $fopen(output_path, "w");
    if (out == 0) $fatal(1, "tb_model: cannot write %s", output_path);

    shape       = NONE;
    level_index = 0;
    cal_en     = calibrate != 0;
    drive(0.0, 0.0);

    // Reset released in the low phase
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    #10 rst_n = 1'b1;
    while (cal_done !== 1'b1) @(posedge clk);
    @(posedge clk);
    record_calibration();

    // Full scale from the model's own MSB step, for the ramp's span
    fullscale = 2.0 * analog.msb_step();
    case (run)
      "calibration": count = 0;
      "ramp": begin
        margin = 1.03;
        if (!$value$plusargs("margin=%f", margin)) margin = 1.03;
        count      = $rtoi($ceil(hits * 1024.0 * margin));
        ramp_from  = -margin * fullscale;
        ramp_rate  = 2.0 * margin * fullscale / (count * FRAME * 1e-3);
      end
      "sine": begin
        if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "tb_model: no +amplitude=");
        if (!$value$plusargs("count=%d", count))         count = 4096;
        frequency = 1967.0 / 4096.0 * 0.5;
        phase     = 0.3;
      end
      "levels": begin
        if (!$value$plusargs("levels=%s", level_text)) $fatal(1, "tb_model: no +levels=");
        level_count = 0;
        while (level_text.len() > 0 && level_count < 64) begin
          int  cut;
          real value;
          cut = 0;
          while (cut < level_text.len() && level_text[cut] != ",") cut++;
          if ($sscanf(level_text.substr(0, cut - 1), "%f", value) != 1)
            $fatal(1, "tb_model: bad level in %s", level_text);
          levels[level_count] = value;
          level_count++;
          if (cut < level_text.len()) level_text = level_text.substr(cut + 1, level_text.len() - 1);
          else                        level_text = "";
        end
        count = 2 * level_count;
      end
      default: $fatal(1, "tb_model: unknown run %s", run);
    endcase

    // Conversions, each code with the input at its hold instant
    if (count > 0) begin
      @(negedge sample);
      @(posedge sample);
      start_time = $realtime;
      case (run)
        "ramp":   shape = RAMP;
        "sine":   shape = SINE;
        "levels": shape = LEVELS;
        default:  shape = NONE;
      endcase
      for (int n = 0; n < count; n++) begin
        level_index = n / 2;
        @(posedge valid);
        $fdisplay(out, "code %0d %.9f", dout, analog.held_difference);
      end
    end
    $fdisplay(out, "end %0d", count);
    $fclose(out);
    $finish;
  end

endmodule
