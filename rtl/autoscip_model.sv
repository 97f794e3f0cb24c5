// Real-number model of the autoscip interpolator, driven by the controller's phases.

module autoscip_model (
    input  real        vin,          // DAC output, V
    input  real        vcm,          // signal ground, V
    input  logic       phi1,
    input  logic       phi1e,
    input  logic       phi2,
    input  logic       phi2e,
    input  logic       rs,
    input  logic       s0,
    input  logic       s1,
    input  logic       s2,
    input  logic       s2e,
    input  logic       s2o,
    input  logic       t0,
    input  logic       t1,
    input  logic       t2,
    input  logic       t0e,
    input  logic       t0o,
    input  logic       t1e,
    input  logic       t1o,
    input  logic       az,
    input  logic       latch,
    input  logic       rst_int,
    input  logic       insel,
    input  logic [5:0] trim,
    input  logic       half,
    input  logic       cmp_pd,
    output real        vout,         // buffer output, V
    output logic       cmp_n         // low when vout is above vcm
);

  // Every voltage below is about vcm. The parameters come from block simulations at the
  // corner (+model_params=FILE, "name = value" lines) and the capacitor mismatch from
  // +seed=N, so that one compiled model serves every corner and sample.

  // PARAMETERS
  localparam int GAIN_POINTS = 7;
  localparam real GAIN_FIRST_V = -0.72;   // output level of the first gain point
  localparam real GAIN_STEP_V = 0.24;
  localparam real CMIM_MATCHING = 0.01;   // sigma of a cap_cmim cell times the square root of its area in um2
  localparam int PARAMETERS = 60;

  real int1_offset, int2_offset;
  real int1_gain[GAIN_POINTS], int2_gain[GAIN_POINTS];
  real buf_gain, buf_offset;
  real trim_bit[6], trim_half;
  real cmp_offset;
  real node_cap_t0e, node_cap_t0o, node_cap_t1e, node_cap_t1o, node_cap_t2;
  real unit_cap, unit_area;
  real cap_b, cap_d, cap_f, cap_g, cap_a, cap_c, vg1_par, vg2_par;
  int  cells_b, cells_d, cells_f, cells_g, cells_a, cells_c;
  int  cells_x[5], cells_y[5], cells_pad[3];

  // Added to the buffer's offset by a testbench that sweeps the output offset.
  real extra_offset = 0.0;

  // CAPACITORS WITH MISMATCH
  // Direct branches have one copy, the delayed branches x3, x4, y3 and y4 an even and an odd one.
  real b, d, f, g, a, c;
  real x[5], y[5], x_odd[5], y_odd[5];
  real node_shift[5];   // mismatch of the branches and pads on the node in each transfer state

  // STATE
  real v1, v2;                        // integrator outputs
  real bus_charge[3];                 // charge on the direct branches' bus plates
  real even_charge[2], odd_charge[2]; // delayed copies into phases 0 and 1
  real node;
  logic decided_above;

  // LOADING
  task automatic load_parameters;
    string path, line, name;
    real value;
    int handle, loaded, number;
    loaded = 0;
    number = 0;
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "autoscip_model: no +model_params=FILE");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "autoscip_model: cannot open %s", path);
    while ($fgets(line, handle) != 0) begin
      number++;
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      if ($sscanf(line, "%s = %f", name, value) != 2) $fatal(1, "autoscip_model: %s:%0d is unreadable", path, number);
      loaded += assign_parameter(name, value);
    end
    $fclose(handle);
    if (loaded != PARAMETERS)
      $fatal(1, "autoscip_model: %s holds %0d of the %0d parameters", path, loaded, PARAMETERS);
  endtask

  // Returns 1 for a parameter of the model, so that the loader can count them, and 0 for a
  // figure that the block simulations print besides.
  function automatic int assign_parameter(string name, real value);
    int index;
    assign_parameter = 1;
    if (name == "int1_offset_v") int1_offset = value;
    else if (name == "int2_offset_v") int2_offset = value;
    else if (name == "buf_gain") buf_gain = value;
    else if (name == "buf_offset_v") buf_offset = value;
    else if (name == "trim_half_v") trim_half = value;
    else if (name == "cmp_offset_v") cmp_offset = value;
    else if (name == "node_cap_t0e_f") node_cap_t0e = value;
    else if (name == "node_cap_t0o_f") node_cap_t0o = value;
    else if (name == "node_cap_t1e_f") node_cap_t1e = value;
    else if (name == "node_cap_t1o_f") node_cap_t1o = value;
    else if (name == "node_cap_t2_f") node_cap_t2 = value;
    else if (name == "unit_cap_f") unit_cap = value;
    else if (name == "unit_area_um2") unit_area = value;
    else if (name == "cap_b_f") cap_b = value;
    else if (name == "cap_d_f") cap_d = value;
    else if (name == "cap_f_f") cap_f = value;
    else if (name == "cap_g_f") cap_g = value;
    else if (name == "cap_a_f") cap_a = value;
    else if (name == "cap_c_f") cap_c = value;
    else if (name == "vg1_par_f") vg1_par = value;
    else if (name == "vg2_par_f") vg2_par = value;
    else if (name == "cells_b") cells_b = int'(value);
    else if (name == "cells_d") cells_d = int'(value);
    else if (name == "cells_f") cells_f = int'(value);
    else if (name == "cells_g") cells_g = int'(value);
    else if (name == "cells_a") cells_a = int'(value);
    else if (name == "cells_c") cells_c = int'(value);
    else if (name == "cells_pad0") cells_pad[0] = int'(value);
    else if (name == "cells_pad1") cells_pad[1] = int'(value);
    else if (name == "cells_pad2") cells_pad[2] = int'(value);
    else if ($sscanf(name, "int1_gain_%d", index) == 1 && index >= 0 && index < GAIN_POINTS)
      int1_gain[index] = value;
    else if ($sscanf(name, "int2_gain_%d", index) == 1 && index >= 0 && index < GAIN_POINTS)
      int2_gain[index] = value;
    else if ($sscanf(name, "trim_bit_%d_v", index) == 1 && index >= 0 && index < 6)
      trim_bit[index] = value;
    else if ($sscanf(name, "cells_x%d", index) == 1 && index >= 0 && index < 5)
      cells_x[index] = int'(value);
    else if ($sscanf(name, "cells_y%d", index) == 1 && index >= 0 && index < 5)
      cells_y[index] = int'(value);
    else
      assign_parameter = 0;
  endfunction

  // MISMATCH
  // Each cell of a capacitor gets its own draw, so a capacitor of n cells moves by the sum of
  // n draws. The order of the draws is fixed, so a seed gives one array; with no seed the
  // array is nominal.
  int seed;
  logic mismatch;

  function automatic real cells_error(int cells);
    real sigma, sum;
    sigma = mismatch ? CMIM_MATCHING / $sqrt(unit_area) * unit_cap : 0.0;
    sum = 0.0;
    repeat (cells) sum += sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
    return sum;
  endfunction

  task automatic draw_array;
    real pad_error[3];
    mismatch = $value$plusargs("seed=%d", seed);
    b = cap_b + cells_error(cells_b);
    d = cap_d + cells_error(cells_d);
    f = cap_f + cells_error(cells_f);
    g = cap_g + cells_error(cells_g);
    a = cap_a + cells_error(cells_a);
    c = cap_c + cells_error(cells_c);
    for (int k = 0; k < 5; k++) begin
      x[k] = cells_x[k] * unit_cap + cells_error(cells_x[k]);
      y[k] = cells_y[k] * unit_cap + cells_error(cells_y[k]);
      x_odd[k] = x[k];
      y_odd[k] = y[k];
      if (k >= 3) begin
        x_odd[k] = cells_x[k] * unit_cap + cells_error(cells_x[k]);
        y_odd[k] = cells_y[k] * unit_cap + cells_error(cells_y[k]);
      end
    end
    for (int k = 0; k < 3; k++) pad_error[k] = cells_error(cells_pad[k]);

    // The measured node capacitance holds the nominal cells, so only their errors are added.
    node_shift[0] = deviation(0) + deviation(5) + x[3] + y[3] - (cells_x[3] + cells_y[3]) * unit_cap + pad_error[0];
    node_shift[1] = deviation(0) + deviation(5) + x_odd[3] + y_odd[3] - (cells_x[3] + cells_y[3]) * unit_cap + pad_error[0];
    node_shift[2] = deviation(1) + deviation(6) + x[4] + y[4] - (cells_x[4] + cells_y[4]) * unit_cap + pad_error[1];
    node_shift[3] = deviation(1) + deviation(6) + x_odd[4] + y_odd[4] - (cells_x[4] + cells_y[4]) * unit_cap + pad_error[1];
    node_shift[4] = deviation(2) + deviation(7) + pad_error[2];
  endtask

  // Error of direct branch k (x0..x2 as 0..2, y0..y2 as 5..7) against its nominal cells.
  function automatic real deviation(int k);
    if (k < 5) return x[k] - cells_x[k] * unit_cap;
    return y[k - 5] - cells_y[k - 5] * unit_cap;
  endfunction

  initial begin
    load_parameters();
    draw_array();
    v1 = 0.0;
    v2 = 0.0;
    node = 0.0;
    bus_charge = '{0.0, 0.0, 0.0};
    even_charge = '{0.0, 0.0};
    odd_charge = '{0.0, 0.0};
    decided_above = 1'b0;
  end

  // OTA GAIN OVER THE SWING
  // Linear between the measured points, held beyond the end points.
  function automatic real gain_at(int ota, real level);
    real position, low_gain, high_gain;
    int low;
    position = (level - GAIN_FIRST_V) / GAIN_STEP_V;
    if (position < 0.0) position = 0.0;
    if (position > GAIN_POINTS - 1) position = GAIN_POINTS - 1;
    low = int'($floor(position));
    if (low == GAIN_POINTS - 1) low = GAIN_POINTS - 2;
    low_gain = (ota == 1) ? int1_gain[low] : int2_gain[low];
    high_gain = (ota == 1) ? int1_gain[low+1] : int2_gain[low+1];
    return low_gain + (position - low) * (high_gain - low_gain);
  endfunction

  // DAMPED INTEGRATOR
  // Charge on the first virtual ground is kept from the hold into phi1, where F lies across B
  // and G and C give their charge; the OTA leaves vg1 at its offset less v1 over its gain.
  //   v1 = ((B + B/A1) v1' - G x - C v2 + (F + G + C + Cp1) vos1) / (B + F + (B + F + G + C + Cp1)/A1)
  function automatic real damped(real old, real input_level, real held);
    real total, gain, level;
    total = b + f + g + c + vg1_par;
    level = old;
    repeat (3) begin
      gain = gain_at(1, level);
      level = ((b + b / gain) * old - g * input_level - c * held + (f + g + c + vg1_par) * int1_offset)
              / (b + f + total / gain);
    end
    return level;
  endfunction

  // LOSSLESS INTEGRATOR
  // A, charged to -v1 in phi1, gives its charge to the second virtual ground in phi2.
  //   v2 = ((D + D/A2) v2' + A v1 + (A + Cp2) vos2) / (D + (D + A + Cp2)/A2)
  function automatic real lossless(real old, real sampled);
    real total, gain, level;
    total = d + a + vg2_par;
    level = old;
    repeat (3) begin
      gain = gain_at(2, level);
      level = ((d + d / gain) * old + a * sampled + (a + vg2_par) * int2_offset) / (d + total / gain);
    end
    return level;
  endfunction

  // With the reset switch across its capacitor each OTA follows its own offset.
  function automatic real reset_level(int ota, real offset);
    real gain;
    gain = gain_at(ota, offset);
    return offset * gain / (1.0 + gain);
  endfunction

  // LOOP
  // The input select gives the loop vcm until done.
  always @(negedge phi1e) begin
    if (rst_int) v1 = reset_level(1, int1_offset);
    else v1 = damped(v1, insel ? vin - vcm : 0.0, v2);
  end

  always @(negedge phi2e) begin
    if (rst_int) v2 = reset_level(2, int2_offset);
    else v2 = lossless(v2, v1);
  end

  always @(posedge rst_int) begin
    v1 = reset_level(1, int1_offset);
    v2 = reset_level(2, int2_offset);
  end

  // POLYPHASE SAMPLING
  // Every branch inverts: its bus plate is held at vcm while the other plate samples.
  always @(negedge s0) bus_charge[0] = -(x[0] * v1 + y[0] * v2);
  always @(negedge s1) bus_charge[1] = -(x[1] * v1 + y[1] * v2);
  always @(negedge s2) bus_charge[2] = -(x[2] * v1 + y[2] * v2);

  always @(negedge s2e) begin
    even_charge[0] = -(x[3] * v1 + y[3] * v2);
    even_charge[1] = -(x[4] * v1 + y[4] * v2);
  end

  always @(negedge s2o) begin
    odd_charge[0] = -(x_odd[3] * v1 + y_odd[3] * v2);
    odd_charge[1] = -(x_odd[4] * v1 + y_odd[4] * v2);
  end

  // ACCUMULATOR
  // The node is reset to vcm and then shares charge with one bus and its copies. The transfer
  // waits a picosecond after the T edge, so that the copy selects of the same clock edge have
  // settled.
  always @(posedge rs) node = 0.0;

  always @(posedge t0) begin
    #1;
    if (t0e) node = (bus_charge[0] + even_charge[0]) / (node_cap_t0e + node_shift[0]);
    else if (t0o) node = (bus_charge[0] + odd_charge[0]) / (node_cap_t0o + node_shift[1]);
    else $fatal(1, "autoscip_model: T0 with neither copy selected");
  end

  always @(posedge t1) begin
    #1;
    if (t1e) node = (bus_charge[1] + even_charge[1]) / (node_cap_t1e + node_shift[2]);
    else if (t1o) node = (bus_charge[1] + odd_charge[1]) / (node_cap_t1o + node_shift[3]);
    else $fatal(1, "autoscip_model: T1 with neither copy selected");
  end

  always @(posedge t2) node = bus_charge[2] / (node_cap_t2 + node_shift[4]);

  // BUFFER AND TRIM
  real shift;
  always @* begin
    shift = half ? trim_half : 0.0;
    for (int k = 0; k < 6; k++) if (trim[k]) shift += trim_bit[k];
    vout = vcm + buf_gain * node + buf_offset + extra_offset + shift;
  end

  // COMPARATOR
  // The latch decides on its rising edge; powered down, it leaves its last decision.
  initial cmp_n = 1'b1;
  always @(posedge latch) if (!cmp_pd) cmp_n = !(vout - vcm > cmp_offset);

endmodule
