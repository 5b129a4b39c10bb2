// ============================================================================
// sar_analog.sv
// Real-number sampling, split array and comparator
// ============================================================================

`timescale 1ns/1ps

module sar_analog (
  input  logic       clk,
  input  real        vin_p,
  input  real        vin_n,
  input  real        slope_p,
  input  real        slope_n,
  input  logic       sample,
  input  logic       reset_lower,
  input  logic       reset_top,
  input  logic       comp_en,
  input  logic [9:0] dac_hi,
  input  logic [9:0] dac_lo,
  input  logic [6:0] trim,
  output logic       comp_out
);

  // Node indices: top plate X and lower node Y of the p and n sides
  localparam int XP = 0;
  localparam int YP = 1;
  localparam int XN = 2;
  localparam int YN = 3;

  // -------------------------------------------------------------------------
  // Parameters of the corner
  // -------------------------------------------------------------------------

  // Capacitances in fF, voltages in V, slopes in V/us, times in ns. Plate j
  // is the bottom plate of bit j % 10 on side j / 10 (0 for p, 1 for n).
  real vref, vcm;
  real total_x      [0:1];          // node totals of each side, trim at code 0
  real total_y0     [0:1];
  real bridge       [0:1];          // X to Y of each side
  real bridge_mim;                  // MIM part of a bridge
  real bridge_area;
  real couple      [0:3][0:19];     // node to bottom plate, wiring included
  real couple_mim  [0:3][0:19];     // MIM part of each
  real couple_area [0:3][0:19];     // area of one MIM unit, um2
  int  couple_units[0:3][0:19];
  real trim_step   [0:6];           // Y capacitance that bit k adds
  real pedestal    [0:2];           // held error offset, per V, per V2
  real lag         [0:2];           // held lag behind the slope, us
  real droop       [0:1];           // differential droop over 1.25 us, V
  real offset_mean, offset_sigma, noise_rms;

  // Values of one draw
  real node_total  [0:3];
  real node_bridge [0:1];
  real plate_cap   [0:3][0:19];
  real trim_cap    [0:1][0:6];
  real offset, noise;

  // -------------------------------------------------------------------------
  // Random numbers
  // -------------------------------------------------------------------------

  // xorshift32 and Box-Muller, so that a seed gives the same draw in every
  // simulator
  int unsigned state;

  function automatic real uniform();
    state = state ^ (state << 13);
    state = state ^ (state >> 17);
    state = state ^ (state << 5);
    return (real'(state) + 0.5) / 4294967296.0;
  endfunction

  function automatic real gauss();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // -------------------------------------------------------------------------
  // Parameter file and draws
  // -------------------------------------------------------------------------

  function int node_index(input string name);
    case (name)
      "xp":    return XP;
      "yp":    return YP;
      "xn":    return XN;
      "yn":    return YN;
      default: return -1;
    endcase
  endfunction

  // Lines of "name value", and "couple NODE PLATE fF mim_fF units area";
  // a word starting with # comments out the rest of its line
  task read_parameters(input string path);
    int    file, count, node, plate, units, lines;
    string name, node_name;
    real   value, mim, area;
    for (int s = 0; s < 2; s++) begin
      total_x[s]  = -1.0;
      total_y0[s] = -1.0;
      bridge[s]   = -1.0;
    end
    for (int n = 0; n < 4; n++)
      for (int j = 0; j < 20; j++) begin
        couple[n][j]       = 0.0;
        couple_mim[n][j]   = 0.0;
        couple_area[n][j]  = 16.0;
        couple_units[n][j] = 0;
      end
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "sar_analog: cannot open %s", path);
    lines = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%s", name);
      if (count != 1) break;
      if (name.substr(0, 0) == "#") begin
        void'($fgets(name, file));
        continue;
      end
      if (name == "couple") begin
        count = $fscanf(file, "%s %d %f %f %d %f", node_name, plate, value, mim, units, area);
        node  = node_index(node_name);
        if (count != 6 || node < 0 || plate < 0 || plate > 19 || units < 0
            || area <= 0.0 || mim < 0.0 || mim > value + 1.0)
          $fatal(1, "sar_analog: bad couple line in %s", path);
        couple[node][plate]       = value;
        couple_mim[node][plate]   = mim;
        couple_units[node][plate] = units;
        couple_area[node][plate]  = area;
      end else begin
        count = $fscanf(file, "%f", value);
        if (count != 1) $fatal(1, "sar_analog: no value for %s in %s", name, path);
        case (name)
          "vref":         vref         = value;
          "vcm":          vcm          = value;
          "total_xp":     total_x[0]   = value;
          "total_xn":     total_x[1]   = value;
          "total_y0p":    total_y0[0]  = value;
          "total_y0n":    total_y0[1]  = value;
          "bridge_p":     bridge[0]    = value;
          "bridge_n":     bridge[1]    = value;
          "bridge_mim":   bridge_mim   = value;
          "bridge_area":  bridge_area  = value;
          "trim_step0":   trim_step[0] = value;
          "trim_step1":   trim_step[1] = value;
          "trim_step2":   trim_step[2] = value;
          "trim_step3":   trim_step[3] = value;
          "trim_step4":   trim_step[4] = value;
          "trim_step5":   trim_step[5] = value;
          "trim_step6":   trim_step[6] = value;
          "pedestal0":    pedestal[0]  = value;
          "pedestal1":    pedestal[1]  = value;
          "pedestal2":    pedestal[2]  = value;
          "lag0":         lag[0]       = value;
          "lag1":         lag[1]       = value;
          "lag2":         lag[2]       = value;
          "droop0":       droop[0]     = value;
          "droop1":       droop[1]     = value;
          "offset_mean":  offset_mean  = value;
          "offset_sigma": offset_sigma = value;
          "noise_rms":    noise_rms    = value;
          default: $fatal(1, "sar_analog: unknown parameter %s in %s", name, path);
        endcase
      end
      lines++;
    end
    $fclose(file);
    if (lines < 30) $fatal(1, "sar_analog: only %0d parameters in %s", lines, path);
    for (int s = 0; s < 2; s++)
      if (total_x[s] <= 0.0 || total_y0[s] <= 0.0 || bridge[s] <= 0.0)
        $fatal(1, "sar_analog: node totals or bridge of side %0d missing in %s", s, path);
  endtask

  // Capacitor mismatch of the kit's MIM, coefficient * um / sqrt(area) for
  // one unit and 1 / sqrt(units) for a group, and a comparator offset with
  // the sigma of the mismatch run. A coefficient of 0 gives the nominal
  // devices and the systematic offset alone.
  task automatic draw(input int seed, input real coefficient_pct_um, input bit with_noise);
    real sigma, delta;
    state = 32'h9E3779B9 ^ (seed * 32'h85EBCA6B);
    if (state == 0) state = 1;
    for (int n = 0; n < 4; n++) node_total[n] = (n % 2 == 0) ? total_x[n / 2] : total_y0[n / 2];
    for (int n = 0; n < 4; n++)
      for (int j = 0; j < 20; j++) begin
        delta = 0.0;
        if (couple_units[n][j] > 0 && coefficient_pct_um > 0.0) begin
          sigma = coefficient_pct_um / 100.0 / $sqrt(couple_area[n][j])
                  / $sqrt(real'(couple_units[n][j]));
          delta = couple_mim[n][j] * sigma * gauss();
        end
        plate_cap[n][j] = couple[n][j] + delta;
        node_total[n]   = node_total[n] + delta;
      end
    for (int s = 0; s < 2; s++) begin
      delta = 0.0;
      if (coefficient_pct_um > 0.0)
        delta = bridge_mim * coefficient_pct_um / 100.0 / $sqrt(bridge_area) * gauss();
      node_bridge[s]         = bridge[s] + delta;
      node_total[2 * s]     += delta;
      node_total[2 * s + 1] += delta;
      for (int k = 0; k < 7; k++) trim_cap[s][k] = trim_step[k];
    end
    offset = offset_mean;
    if (coefficient_pct_um > 0.0) offset = offset + offset_sigma * gauss();
    noise = with_noise ? noise_rms : 0.0;
  endtask

  task automatic force_offset(input real value);
    offset = value;
  endtask

  // -------------------------------------------------------------------------
  // Array equations
  // -------------------------------------------------------------------------

  // Bottom plate voltage: hi drives p to vref and n to ground, lo the reverse
  function automatic real plate_voltage(input int j);
    int  bit_index;
    bit  n_side;
    bit_index = j % 10;
    n_side    = j >= 10;
    if (dac_hi[bit_index]) return n_side ? 0.0 : vref;
    if (dac_lo[bit_index]) return n_side ? vref : 0.0;
    return vcm;
  endfunction

  // Sum over plates of c_Nj V_j
  function automatic real plate_charge(input int node);
    real sum;
    sum = 0.0;
    for (int j = 0; j < 20; j++) sum = sum + plate_cap[node][j] * plate_voltage(j);
    return sum;
  endfunction

  // Y total at a trim code: every on bit adds its cells
  function automatic real total_y(input int side);
    real sum;
    sum = node_total[2 * side + 1];
    for (int k = 0; k < 7; k++) if (trim[k]) sum = sum + trim_cap[side][k];
    return sum;
  endfunction

  // Charge of a floating node, Q_X = C_X X - C_B Y - sum c V and
  // Q_Y = C_Y Y - C_B X - sum c V
  real volt [0:3];
  real charge [0:3];
  bit  x_held, y_held;
  real hold_time, held_difference;
  bit  sampled;

  function automatic real sampling_error(input real pin, input real slope);
    return pedestal[0] + pedestal[1] * pin + pedestal[2] * pin * pin
         - (lag[0] + lag[1] * pin + lag[2] * pin * pin) * slope;
  endfunction

  task automatic settle_nodes();
    real cx, cy, cb, sx, sy, det;
    for (int s = 0; s < 2; s++) begin
      cx = node_total[2 * s];
      cy = total_y(s);
      cb = node_bridge[s];
      sx = charge[2 * s] + plate_charge(2 * s);
      sy = charge[2 * s + 1] + plate_charge(2 * s + 1);
      if (!x_held && !y_held) begin
        det = cx * cy - cb * cb;
        volt[2 * s]     = (cy * sx + cb * sy) / det;
        volt[2 * s + 1] = (cb * sx + cx * sy) / det;
      end else if (!x_held) begin
        volt[2 * s]     = (sx + cb * volt[2 * s + 1]) / cx;
      end else if (!y_held) begin
        volt[2 * s + 1] = (sy + cb * volt[2 * s]) / cy;
      end
    end
  endtask

  task automatic freeze(input int node);
    int s;
    s = node / 2;
    if (node % 2 == 0)
      charge[node] = node_total[node] * volt[node] - node_bridge[s] * volt[node + 1]
                   - plate_charge(node);
    else
      charge[node] = total_y(s) * volt[node] - node_bridge[s] * volt[node - 1]
                   - plate_charge(node);
  endtask

  // Drives, then releases, then the floating nodes
  bit last_x_driven, last_y_driven, last_sample;

  task automatic update();
    bit x_driven, y_driven;
    x_driven = sample || reset_top;
    y_driven = reset_lower;

    if (last_x_driven && !x_driven) begin
      if (last_sample) begin
        volt[XP] = vin_p + sampling_error(vin_p, slope_p);
        volt[XN] = vin_n + sampling_error(vin_n, slope_n);
        hold_time       = $realtime;
        held_difference = volt[XP] - volt[XN];
        sampled         = 1'b1;
      end
      freeze(XP);
      freeze(XN);
    end
    if (last_y_driven && !y_driven) begin
      freeze(YP);
      freeze(YN);
    end

    x_held = x_driven;
    y_held = y_driven;
    if (sample) begin
      volt[XP] = vin_p;
      volt[XN] = vin_n;
      sampled  = 1'b0;
    end else if (reset_top) begin
      volt[XP] = vcm;
      volt[XN] = vcm;
      sampled  = 1'b0;
    end
    if (reset_lower) begin
      volt[YP] = vcm;
      volt[YN] = vcm;
    end
    settle_nodes();

    last_x_driven = x_driven;
    last_y_driven = y_driven;
    last_sample   = sample;
  endtask

  initial begin
    for (int n = 0; n < 4; n++) begin
      volt[n]   = 0.6;
      charge[n] = 0.0;
    end
    last_x_driven = 1'b1;
    last_y_driven = 1'b1;
    last_sample   = 1'b0;
    sampled       = 1'b0;
    comp_out      = 1'b0;
  end

  always @(sample or reset_top or reset_lower or dac_hi or dac_lo or trim or vin_p or vin_n)
    update();

  // -------------------------------------------------------------------------
  // Comparator
  // -------------------------------------------------------------------------

  // Droop of the held input grows linearly over the conversion
  function automatic real input_difference();
    real difference;
    difference = volt[XP] - volt[XN];
    if (sampled)
      difference = difference
                 + (droop[0] + droop[1] * held_difference) * ($realtime - hold_time) / 1250.0;
    return difference;
  endfunction

  always @(negedge clk)
    if (comp_en)
      comp_out <= input_difference() - offset + noise * gauss() > 0.0;

  // -------------------------------------------------------------------------
  // Figures of a draw
  // -------------------------------------------------------------------------

  // Differential top-plate step of the MSB with Y floating, 256 LSB
  function automatic real msb_step();
    real cx, cy, cb, dx, dy, det, step;
    step = 0.0;
    for (int s = 0; s < 2; s++) begin
      cx  = node_total[2 * s];
      cy  = total_y(s);
      cb  = node_bridge[s];
      dx  = plate_cap[2 * s][10 * s + 9] * (vref - vcm);
      dy  = plate_cap[2 * s + 1][10 * s + 9] * (vref - vcm);
      det = cx * cy - cb * cb;
      step = step + (cy * dx + cb * dy) / det;
    end
    return step;
  endfunction

  // Bridge error D in LSB at the present trim code: the upper unit of bit 6
  // against the lower segment with its calibration unit, on the differential
  // top plate, so that each side counts with its own totals
  function automatic real bridge_error();
    real cx, cy, cb, det, upper, lower;
    upper = 0.0;
    lower = 0.0;
    for (int s = 0; s < 2; s++) begin
      cx    = node_total[2 * s];
      cy    = total_y(s);
      cb    = node_bridge[s];
      det   = cx * cy - cb * cb;
      upper = upper + (cy * plate_cap[2 * s][10 * s + 6] + cb * plate_cap[2 * s + 1][10 * s + 6]) / det;
      for (int j = 10 * s; j <= 10 * s + 5; j++)
        lower = lower + (cy * plate_cap[2 * s][j] + cb * plate_cap[2 * s + 1][j]) / det;
    end
    return 32.0 * (upper - lower) / upper;
  endfunction

  // -------------------------------------------------------------------------
  // Reference values for a checking bench
  // -------------------------------------------------------------------------

  // Both sides' nodes floating from their frozen charges, with the bottom
  // plates at another state: the differential top plate that a trial of
  // that state would present, before droop, offset and noise
  function automatic real difference_for(input logic [9:0] hi, input logic [9:0] lo);
    real cx, cy, cb, sx, sy, det, v, x [0:1];
    for (int s = 0; s < 2; s++) begin
      cx = node_total[2 * s];
      cy = total_y(s);
      cb = node_bridge[s];
      sx = charge[2 * s];
      sy = charge[2 * s + 1];
      for (int j = 0; j < 20; j++) begin
        v = vcm;
        if (hi[j % 10]) v = (j >= 10) ? 0.0 : vref;
        if (lo[j % 10]) v = (j >= 10) ? vref : 0.0;
        sx = sx + plate_cap[2 * s][j] * v;
        sy = sy + plate_cap[2 * s + 1][j] * v;
      end
      det  = cx * cy - cb * cb;
      x[s] = (cy * sx + cb * sy) / det;
    end
    return x[0] - x[1];
  endfunction

  // Differential top plate of a calibration trial at a trim code: X and Y
  // released at vcm with every plate at vcm, then the upper unit (bit 6)
  // and the lower segment with its calibration unit (bits 5 to 0) moved in
  // opposite senses, the upper unit to vref on the p side in the first
  // search and to ground in the second
  function automatic real trial_difference(input int code, input bit second);
    real cx, cy, cb, dx, dy, det, move, x [0:1];
    for (int s = 0; s < 2; s++) begin
      cx = node_total[2 * s];
      cy = node_total[2 * s + 1];
      for (int k = 0; k < 7; k++) if (code[k]) cy = cy + trim_cap[s][k];
      cb = node_bridge[s];
      dx = 0.0;
      dy = 0.0;
      for (int j = 10 * s; j < 10 * s + 7; j++) begin
        move = (j % 10 == 6) ? 1.0 : -1.0;
        if (second) move = -move;
        if (s == 1) move = -move;
        dx = dx + plate_cap[2 * s][j] * move * (vref - vcm);
        dy = dy + plate_cap[2 * s + 1][j] * move * (vref - vcm);
      end
      det  = cx * cy - cb * cb;
      x[s] = (cy * dx + cb * dy) / det;
    end
    return x[0] - x[1];
  endfunction

endmodule
