// ============================================================================
// sar_ctrl.sv
// SAR sequencer and bridge-weight calibration
// ============================================================================

// K is (C_B + C_Y at code 0) over the step of C_Y per trim code. With
// D = 32 - 32 (K + zero) / (K + code) it is -32 zero / D(0), 173.1 from
// bench trim at tt_1v80_27 on the extracted core (zero 45.54, D(0) -8.42).
// TRIM_INIT, the power-up code, is that zero rounded.
module sar_ctrl #(
  parameter int TRIM_INIT = 46,
  parameter int K         = 173
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       comp_out,
  input  logic       cal_en,
  output logic       sample,
  output logic       reset_lower,
  output logic       reset_top,
  output logic [9:0] dac_hi,
  output logic [9:0] dac_lo,
  output logic [6:0] trim,
  output logic       comp_en,
  output logic [9:0] dout,
  output logic       valid,
  output logic       cal_done,
  output logic       cal_clip
);

  // Widths of the trim arithmetic
  localparam int AW = $clog2(K + 129);
  localparam int PW = 2 * AW + 3;
  localparam int SW = $clog2(2 * AW);

  localparam logic [AW-1:0] K_CODE     = AW'(K);
  localparam logic [SW-1:0] LAST_STEP  = SW'(2 * AW - 1);
  localparam logic [SW-1:0] FIRST_DIV  = SW'(AW);
  localparam logic [6:0]    TRIM_RESET = 7'(TRIM_INIT);
  localparam logic [6:0]    FIRST_BIT  = 7'b1000000;

  // -------------------------------------------------------------------------
  // Reset synchroniser
  // -------------------------------------------------------------------------

  // Reset is asserted at once and released two rising edges later, so that
  // every flop leaves reset on the same edge.
  logic [1:0] reset_pipe;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign rst_sync_n = reset_pipe[1];

  // -------------------------------------------------------------------------
  // Frame sequencing
  // -------------------------------------------------------------------------

  typedef enum logic [1:0] {
    START     = 2'd0,
    CALIBRATE = 2'd1,
    SETTLE    = 2'd2,
    CONVERT   = 2'd3
  } mode_t;

  mode_t      mode, next_mode;
  logic [3:0] cycle, next_cycle;

  // Search state
  logic [6:0] probe;
  logic [6:0] code;
  logic [6:0] first_result;
  logic       second_search;
  logic [2:0] votes;

  assign next_cycle = cycle + 4'd1;

  // A settling frame follows the calibration, or reset when calibration is
  // skipped. reset_top then falls a frame before the first sample rises, and
  // the trim arithmetic ends within that frame (cycle 13).
  always_comb begin
    next_mode = mode;
    if (cycle == 4'd15)
      case (mode)
        START:     if (cal_en) next_mode = CALIBRATE;
                   else        next_mode = SETTLE;
        CALIBRATE: if (probe == 7'd0) next_mode = SETTLE;
        SETTLE:    if (cal_done) next_mode = CONVERT;
        CONVERT:   next_mode = CONVERT;
      endcase
  end

  // Trial decision
  logic       majority, keep_bit, decide, last_decision;
  logic [6:0] code_next;

  assign majority      = ({1'b0, votes} + {3'b000, comp_out}) >= 4'd3;
  assign keep_bit      = second_search ? majority : !majority;
  assign code_next     = keep_bit ? (code | probe) : code;
  assign decide        = mode == CALIBRATE && next_cycle == 4'd11;
  assign last_decision = decide && second_search && probe[0];

  // Conversion decision
  logic [3:0] switch_index;
  logic [9:0] switch_mask;

  assign switch_index = 4'd15 - next_cycle;
  assign switch_mask  = 10'd1 << switch_index;

  // -------------------------------------------------------------------------
  // Harmonic mean of the two search results
  // -------------------------------------------------------------------------

  // Each search ends on the last code at which its decision held, half a
  // code below its crossing on average. Both results are therefore taken at
  // the middle of their interval, a = 2(K + t1) + 1 and b = 2(K + t2) + 1 in
  // half codes, whose harmonic mean is ab / (a + b) codes. A shift-add
  // multiply then a restoring divide, one bit an edge, give
  // floor((2ab + a + b) / (2(a + b))), which is that mean rounded half up.
  //
  // b is odd, so the multiply runs over b / 2 and the partial product 2a of
  // its low bit is preloaded with a + b. The arithmetic then takes 2 AW edges.
  logic          math_busy;
  logic [SW-1:0] math_step;
  logic [AW-1:0] multiplier;
  logic [AW-2:0] quotient;
  logic [PW-1:0] addend, accumulator, divisor;

  logic [AW:0]   first_term, second_term;
  logic [PW-1:0] pair_sum;
  logic          fits;
  logic [AW-1:0] mean, mean_code;
  logic [6:0]    mean_trim;
  logic          clipped;

  assign first_term  = {K_CODE + AW'(first_result), 1'b1};
  assign second_term = {K_CODE + AW'(code_next), 1'b1};
  assign pair_sum    = PW'(first_term) + PW'(second_term);
  assign fits        = accumulator >= divisor;
  assign mean        = {quotient, fits};
  assign mean_code   = mean - K_CODE;
  assign clipped     = first_result == 7'd0 || first_result == 7'd127
                    || code == 7'd0 || code == 7'd127;

  // The rounded mean lies between K + 1 and K + 128. Code 128 comes only from
  // two searches that both ended at 127, and it is clamped to 127.
  assign mean_trim = mean_code > AW'(127) ? 7'd127 : mean_code[6:0];

  // -------------------------------------------------------------------------
  // Rising-edge registers
  // -------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      mode          <= START;
      cycle         <= 4'd15;
      sample        <= 1'b0;
      reset_top     <= 1'b1;
      comp_en       <= 1'b0;
      dac_hi        <= 10'd0;
      dac_lo        <= 10'd0;
      trim          <= TRIM_RESET;
      dout          <= 10'd512;
      valid         <= 1'b0;
      cal_done      <= 1'b0;
      cal_clip      <= 1'b0;
      probe         <= FIRST_BIT;
      code          <= 7'd0;
      first_result  <= 7'd0;
      second_search <= 1'b0;
      votes         <= 3'd0;
      math_busy     <= 1'b0;
      math_step     <= '0;
      multiplier    <= '0;
      quotient      <= '0;
      addend        <= '0;
      accumulator   <= '0;
      divisor       <= '0;
    end else begin
      mode  <= next_mode;
      cycle <= next_cycle;

      // Analog controls
      sample    <= next_mode == CONVERT && next_cycle <= 4'd4;
      reset_top <= (next_mode == CALIBRATE || next_mode == SETTLE)
                   && next_cycle <= 4'd3;
      valid     <= next_mode == CONVERT && next_cycle == 4'd15;

      case (next_mode)
        CONVERT:   comp_en <= next_cycle >= 4'd5 && next_cycle <= 4'd14;
        CALIBRATE: comp_en <= next_cycle >= 4'd6 && next_cycle <= 4'd10;
        default:   comp_en <= 1'b0;
      endcase

      // Capacitor switching
      if (next_cycle == 4'd0) begin
        dac_hi <= 10'd0;
        dac_lo <= 10'd0;
      end else if (next_mode == CALIBRATE && next_cycle == 4'd5) begin
        dac_hi <= second_search ? 10'b0000111111 : 10'b0001000000;
        dac_lo <= second_search ? 10'b0001000000 : 10'b0000111111;
      end else if (next_mode == CONVERT && next_cycle >= 4'd6
                   && next_cycle <= 4'd14) begin
        if (comp_out) dac_lo <= dac_lo | switch_mask;
        else          dac_hi <= dac_hi | switch_mask;
      end

      // dac_lo[9:1] holds D9 to D1
      if (next_mode == CONVERT && next_cycle == 4'd15)
        dout <= {dac_lo[9:1], comp_out};

      // Trim searches
      if (next_mode == CALIBRATE && next_cycle == 4'd1)
        trim <= code | probe;

      if (mode == CALIBRATE && next_cycle >= 4'd7 && next_cycle <= 4'd10)
        votes <= votes + {2'b00, comp_out};

      if (decide) begin
        votes <= 3'd0;
        if (probe[0] && !second_search) begin
          first_result  <= code_next;
          code          <= 7'd0;
          probe         <= FIRST_BIT;
          second_search <= 1'b1;
        end else begin
          code  <= code_next;
          probe <= probe >> 1;
        end
      end

      // Trim arithmetic
      if (last_decision) begin
        math_busy   <= 1'b1;
        math_step   <= '0;
        multiplier  <= second_term[AW:1];
        addend      <= PW'(first_term) << 2;
        accumulator <= pair_sum + (PW'(first_term) << 1);
        divisor     <= pair_sum << AW;
        quotient    <= '0;
      end else if (math_busy) begin
        math_step <= math_step + 1'b1;
        if (math_step < FIRST_DIV) begin
          if (multiplier[0]) accumulator <= accumulator + addend;
          multiplier <= multiplier >> 1;
          addend     <= addend << 1;
        end else begin
          if (fits) accumulator <= accumulator - divisor;
          quotient <= mean[AW-2:0];
          divisor  <= divisor >> 1;
        end
        if (math_step == LAST_STEP) begin
          math_busy <= 1'b0;
          trim      <= mean_trim;
          cal_done  <= 1'b1;
          cal_clip  <= clipped;
        end
      end

      if (mode == START && next_mode == SETTLE)
        cal_done <= 1'b1;
    end

  // -------------------------------------------------------------------------
  // Falling-edge register
  // -------------------------------------------------------------------------

  // reset_lower releases the lower nodes half a cycle before the top plates
  // are released (sample in conversion, reset_top in calibration). It rises
  // again in cycle 15, after the last decision, so that it is high over the
  // whole track phase and over every trim change.
  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n)
      reset_lower <= 1'b1;
    else
      case (mode)
        CONVERT:   reset_lower <= !(cycle >= 4'd4 && cycle <= 4'd14);
        CALIBRATE: reset_lower <= !(cycle >= 4'd3 && cycle <= 4'd14);
        default:   reset_lower <= 1'b1;
      endcase

endmodule
