// Self-checking bench of the controller around the real-number model of the interpolator.
`timescale 1ps / 1ps

module autoscip_tb;

  localparam int HALF_TICK_PS = 36169;   // 13.824 MHz master clock
  localparam int TICKS = 36;
  localparam real VCM = 1.5;

  // Calibration sequence in Fs periods from enable
  localparam int RESET_PERIODS = 2;
  localparam int WAIT_PERIODS = 64;
  localparam int BITS = 6;
  localparam int SEARCH_PERIOD = RESET_PERIODS + WAIT_PERIODS;
  localparam int DONE_PERIOD = SEARCH_PERIOD + BITS;
  localparam int DONE_LIMIT_CLOCKS = 128 * TICKS;
  localparam logic [5:0] UNTRIMMED_CODE = 6'd31;
  localparam int COMPARE_TICK = 24;
  localparam int SLOT0_TICK = 23;        // slot 0 sampled just before it is valid

  // DAC window
  localparam int DAC_FIRST_TICK = 16;
  localparam int DAC_LAST_TICK = 30;
  localparam int DAC_TICK = 20;

  // Offset sweep
  localparam int OFFSETS = 201;
  localparam real OFFSET_SPAN_V = 0.040;
  localparam real INPUT_STEP_V = 0.3;    // input away from vcm during the search
  localparam real TIE_V = 1.0e-9;

  // Normal operation
  localparam int ACTIVITY_PERIODS = 20;
  localparam real TONE_AMPLITUDE_V = 0.4;
  localparam int TONE_PERIODS = 32;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic cal_skip = 1'b0;
  logic [5:0] trim_preset = 6'd0;
  logic cmp_n;
  logic phi1, phi1e, phi2, phi2e, rs, s0, s1, s2, s2e, s2o;
  logic t0, t1, t2, t0e, t0o, t1e, t1o, az, latch, rst_int, insel;
  logic [5:0] trim;
  logic half, cmp_pd, done, sync;
  real vin = VCM;
  real vout;

  autoscip_ctrl ctrl (.*);

  autoscip_model model (
      .vin(vin), .vcm(VCM), .phi1(phi1), .phi1e(phi1e), .phi2(phi2), .phi2e(phi2e), .rs(rs),
      .s0(s0), .s1(s1), .s2(s2), .s2e(s2e), .s2o(s2o), .t0(t0), .t1(t1), .t2(t2),
      .t0e(t0e), .t0o(t0o), .t1e(t1e), .t1o(t1o), .az(az), .latch(latch), .rst_int(rst_int),
      .insel(insel), .trim(trim), .half(half), .cmp_pd(cmp_pd), .vout(vout), .cmp_n(cmp_n)
  );

  always #HALF_TICK_PS clk = ~clk;

  // PHASE OUTPUTS
  localparam int PHI1 = 0, PHI1E = 1, PHI2 = 2, PHI2E = 3, RS = 4, S0 = 5, S1 = 6, S2 = 7;
  localparam int S2E = 8, S2O = 9, T0 = 10, T1 = 11, T2 = 12, T0E = 13, T0O = 14, T1E = 15;
  localparam int T1O = 16, AZ = 17, LATCH = 18, SYNC = 19, PHASES = 20;

  logic [PHASES-1:0] phases;
  assign phases[PHI1] = phi1;
  assign phases[PHI1E] = phi1e;
  assign phases[PHI2] = phi2;
  assign phases[PHI2E] = phi2e;
  assign phases[RS] = rs;
  assign phases[S0] = s0;
  assign phases[S1] = s1;
  assign phases[S2] = s2;
  assign phases[S2E] = s2e;
  assign phases[S2O] = s2o;
  assign phases[T0] = t0;
  assign phases[T1] = t1;
  assign phases[T2] = t2;
  assign phases[T0E] = t0e;
  assign phases[T0O] = t0o;
  assign phases[T1E] = t1e;
  assign phases[T1O] = t1o;
  assign phases[AZ] = az;
  assign phases[LATCH] = latch;
  assign phases[SYNC] = sync;

  wire [PHASES+10:0] outputs = {phases, rst_int, insel, trim, half, cmp_pd, done};

  // PHASE TABLE
  // Each row is a window from the tick of the rising edge to the tick of the falling edge,
  // counted from the rising edge of sync; a window that wraps past tick 35 is typed as two.
  // Slots 0, 1 and 2 are valid when t0, t1 and t2 fall (ticks 24, 36 and 48), the loop input
  // is sampled when phi1e falls (tick 12), and rs returns vout to vcm at 1, 13 and 25.
  localparam int ANY = 0, EVEN = 1, ODD = 2;

  string phase_name[PHASES];
  logic [PHASES-1:0] expected_phases[TICKS * 4];   // by tick, odd period and search period

  function automatic int table_index(int tick, bit odd, bit search);
    return tick * 4 + odd * 2 + search;
  endfunction

  task automatic window(int index, string name, int rise, int fall, int parity = ANY, bit search_only = 1'b0);
    phase_name[index] = name;
    for (int tick = rise; tick < fall; tick++)
      for (int odd = 0; odd < 2; odd++)
        for (int search = 0; search < 2; search++)
          if ((parity == ANY || (parity == ODD) == odd) && (!search_only || search))
            expected_phases[table_index(tick, odd, search)][index] = 1'b1;
  endtask

  initial begin
    for (int k = 0; k < TICKS * 4; k++) expected_phases[k] = '0;
    window(SYNC, "sync", 0, 13);
    window(PHI1, "phi1", 0, 13);
    window(PHI1E, "phi1e", 0, 12);
    window(PHI2, "phi2", 16, 28);
    window(PHI2E, "phi2e", 16, 27);
    window(RS, "rs", 1, 3);
    window(RS, "rs", 13, 15);
    window(RS, "rs", 25, 27);
    window(S0, "s0", 0, 15);
    window(S0, "s0", 28, 36);
    window(S1, "s1", 1, 15);
    window(S2, "s2", 13, 15);
    window(S2E, "s2e", 1, 15, EVEN);
    window(S2O, "s2o", 1, 15, ODD);
    window(T0, "t0", 16, 24);
    window(T1, "t1", 28, 36);
    window(T2, "t2", 4, 12);
    window(T0E, "t0e", 16, 24, ODD);
    window(T0O, "t0o", 16, 24, EVEN);
    window(T1E, "t1e", 28, 36, ODD);
    window(T1O, "t1o", 28, 36, EVEN);
    window(AZ, "az", 1, 15, ANY, 1'b1);
    window(LATCH, "latch", 22, 24, ANY, 1'b1);
  end

  // Pairs that must never be high together
  localparam int PAIRS = 25;
  int pair_first[PAIRS] = '{PHI1, PHI1E, PHI1, PHI1E, RS, RS, RS, T0, T0, T1, S0, S1, S2,
                            S0, S1, S2, S2E, S2O, S2E, T0E, T1E, S2E, S2E, S2O, AZ};
  int pair_second[PAIRS] = '{PHI2, PHI2E, PHI2E, PHI2, T0, T1, T2, T1, T2, T2, T0, T1, T2,
                             PHI2, PHI2, PHI2, PHI2, PHI2, S2O, T0O, T1O, T0E, T1E, T0O, LATCH};

  // CHECKS
  localparam int RESET_STATE = 0, CLOCK_EDGES = 1, INPUT_HELD = 2, INTEGRATOR_RESET = 3;
  localparam int WAITING = 4, SEARCH_ORDER = 5, SEARCH_DECISIONS = 6, DONE_TIME = 7;
  localparam int POWER_DOWN = 8, SKIP = 9, FINAL_CODE = 10, DAC_WINDOW = 11, OVERLAP = 12;
  localparam int CHECKS = 13;

  int failures = 0;
  string run_label = "start";
  bit [CHECKS-1:0] failed_in_run;      // each check reports once per run
  bit [PHASES-1:0] phase_failed;

  task automatic fail(int check, string message);
    if (!failed_in_run[check]) begin
      failed_in_run[check] = 1'b1;
      failures++;
      $display("FAIL %s: %s", run_label, message);
    end
  endtask

  task automatic start_run(string label);
    run_label = label;
    failed_in_run = '0;
    phase_failed = '0;
  endtask

  // RESET VALUES
  localparam logic [PHASES-1:0] RESET_PHASES = PHASES'(1) << RS;
  localparam logic [PHASES+10:0] RESET_OUTPUTS = {RESET_PHASES, 1'b1, 1'b0, 6'd0, 1'b0, 1'b1, 1'b0};

  task automatic check_reset(string moment);
    if (outputs !== RESET_OUTPUTS)
      fail(RESET_STATE, $sformatf("%s, outputs %b, reset values %b (phases, rst_int, insel, trim, half, cmp_pd, done)",
                                  moment, outputs, RESET_OUTPUTS));
  endtask

  // CLOCK COUNT
  // clocks counts the rising clk edges since enable, the first with en high counting 1, so that
  // tick t of period p lies between edges 36p + t + 1 and 36p + t + 2.
  int clocks = 0;
  time last_rise = 0;

  always @(posedge clk) begin
    last_rise = $time;
    clocks <= en ? clocks + 1 : 0;
  end

  bit monitoring = 1'b0;

  always @(outputs)
    if (monitoring && $time != last_rise)
      fail(CLOCK_EDGES, $sformatf("an output changed at %0t ps, between clk edges", $time));

  // TRIM SHIFT FROM THE MODEL'S PARAMETERS
  function automatic real trim_shift(logic [5:0] code, logic half_on);
    real shift;
    shift = half_on ? model.trim_half : 0.0;
    for (int k = 0; k < BITS; k++) if (code[k]) shift += model.trim_bit[k];
    return shift;
  endfunction

  // TICK MONITOR
  bit run_skip;
  logic [5:0] run_preset;
  logic [5:0] decided;
  real residual_base;
  int done_clock;

  always @(negedge clk) if (monitoring && clocks > 0) check_tick();

  int period, tick, trial;
  bit odd, search, ended;
  logic [PHASES-1:0] expected;
  string kind;

  // A tick that matches the phase table inherits the table's own overlap and DAC window
  // checks, so the pairs are only searched on a mismatch, to keep the sweep fast.
  task automatic check_phases(logic [PHASES-1:0] levels, string moment, bit against_table);
    logic [PHASES-1:0] wrong;
    if (against_table) begin
      wrong = levels ^ expected;
      for (int k = 0; k < PHASES; k++)
        if ((wrong[k] !== 1'b0) && !phase_failed[k]) begin
          phase_failed[k] = 1'b1;
          failures++;
          $display("FAIL %s: %s is %b %s, the phase table has %b", run_label, phase_name[k], levels[k],
                   moment, expected[k]);
        end
    end
    for (int k = 0; k < PAIRS; k++)
      if (levels[pair_first[k]] !== 1'b0 && levels[pair_second[k]] !== 1'b0)
        fail(OVERLAP, $sformatf("%s and %s overlap %s", phase_name[pair_first[k]], phase_name[pair_second[k]], moment));
    if (tick >= DAC_FIRST_TICK && tick <= DAC_LAST_TICK && (levels[PHI1] !== 1'b0 || levels[PHI1E] !== 1'b0))
      fail(DAC_WINDOW, $sformatf("the loop samples its input %s, inside the DAC window", moment));
  endtask

  task check_tick;
    period = (clocks - 1) / TICKS;
    tick = (clocks - 1) % TICKS;
    odd = period[0];
    search = !run_skip && period >= SEARCH_PERIOD && period < DONE_PERIOD;
    ended = period >= (run_skip ? RESET_PERIODS : DONE_PERIOD);

    expected = expected_phases[table_index(tick, odd, search)];
    if (phases !== expected) begin
      kind = odd ? "odd" : "even";
      if (search) kind = {kind, ", search"};
      check_phases(phases, $sformatf("in tick %0d of period %0d (%s)", tick, period, kind), 1'b1);
    end

    // Sequence
    if (insel !== done)
      fail(INPUT_HELD, $sformatf("insel is %b with done %b in period %0d", insel, done, period));

    if (rst_int !== (period < RESET_PERIODS))
      fail(INTEGRATOR_RESET, $sformatf("rst_int is %b in period %0d, the integrators are reset in periods 0 to %0d only",
                                       rst_int, period, RESET_PERIODS - 1));

    if (done === 1'b1 && done_clock == 0) done_clock = clocks;
    if (done !== ended)
      fail(run_skip ? SKIP : DONE_TIME, $sformatf("done is %b in period %0d, the sequence ends at period %0d",
                                                  done, period, run_skip ? RESET_PERIODS : DONE_PERIOD));

    if (run_skip) begin
      if (trim !== run_preset)
        fail(SKIP, $sformatf("trim %b in period %0d with cal_skip, trim_preset %b", trim, period, run_preset));
      if (cmp_pd !== 1'b1)
        fail(SKIP, $sformatf("comparator powered up in period %0d with cal_skip", period));
    end else if (period < RESET_PERIODS) begin
      if (trim !== UNTRIMMED_CODE)
        fail(WAITING, $sformatf("trim %b in reset period %0d, the untrimmed code is %b", trim, period, UNTRIMMED_CODE));
    end else if (period < SEARCH_PERIOD) begin
      if (cmp_pd !== 1'b0)
        fail(WAITING, $sformatf("comparator powered down in waiting period %0d", period - RESET_PERIODS));
      if (trim !== UNTRIMMED_CODE)
        fail(WAITING, $sformatf("trim %b in waiting period %0d, before the search", trim, period - RESET_PERIODS));
    end else if (search) begin
      trial = BITS - 1 - (period - SEARCH_PERIOD);
      if (cmp_pd !== 1'b0)
        fail(SEARCH_ORDER, $sformatf("comparator powered down in search period %0d", period - SEARCH_PERIOD));
      if (trim[trial] !== 1'b1 || (trial > 0 && (trim & ((6'd1 << trial) - 6'd1)) !== 6'd0))
        fail(SEARCH_ORDER, $sformatf("trial code %b in search period %0d, the trial bit is %0d",
                                     trim, period - SEARCH_PERIOD, trial));
      for (int k = trial + 1; k < BITS; k++)
        if (trim[k] !== decided[k])
          fail(SEARCH_DECISIONS, $sformatf("trim bit %0d is %b in search period %0d, the comparator kept %b",
                                           k, trim[k], period - SEARCH_PERIOD, decided[k]));
      if (tick == COMPARE_TICK) decided[trial] = cmp_n;
      if (trial == 0 && tick == SLOT0_TICK) residual_base = vout - VCM - trim_shift(trim, half);
    end else begin
      if (trim !== decided)
        fail(SEARCH_DECISIONS, $sformatf("final code %b, the comparator's decisions give %b", trim, decided));
      if (cmp_pd !== 1'b1)
        fail(POWER_DOWN, $sformatf("comparator powered up in period %0d, after done", period));
      if (period == DONE_PERIOD && tick == 0) check_code();
    end
  endtask

  // The ideal code leaves the residual of slot 0, with the half cell as it is after done,
  // closest to zero.
  task automatic check_code;
    int ideal;
    real residual, best;
    ideal = 0;
    best = residual_base + trim_shift(6'd0, half);
    for (int code = 1; code < 64; code++) begin
      residual = residual_base + trim_shift(code[5:0], half);
      if ((residual < 0.0 ? -residual : residual) < (best < 0.0 ? -best : best)) begin
        ideal = code;
        best = residual;
      end
    end
    residual = residual_base + trim_shift(trim, half);
    if ((residual < 0.0 ? -residual : residual) > (best < 0.0 ? -best : best) + TIE_V)
      fail(FINAL_CODE, $sformatf("final code %0d leaves %.3f mV, the ideal code %0d leaves %.3f mV",
                                 trim, residual * 1.0e3, ideal, best * 1.0e3));
  endtask

  // DAC
  // The tone moves in the middle of tick 20, inside the DAC window.
  bit tone_on = 1'b0;
  int tone_sample = 0;

  always @(posedge sync)
    if (tone_on) begin
      #((2 * DAC_TICK + 1) * HALF_TICK_PS);
      vin = VCM + TONE_AMPLITUDE_V * $sin(2.0 * 3.14159265358979 * tone_sample / TONE_PERIODS);
      tone_sample++;
    end

  always @(vin)
    if (monitoring && clocks > 0 && ((clocks - 1) % TICKS < DAC_FIRST_TICK || (clocks - 1) % TICKS > DAC_LAST_TICK))
      fail(DAC_WINDOW, $sformatf("vin moved in tick %0d, outside the DAC window", (clocks - 1) % TICKS));

  // ONE CALIBRATION
  // Runs from enable to the given period after the end of the sequence, and checks that done
  // came within 128 Fs clocks.
  task automatic calibrate(string label, real offset, real level, bit skip, logic [5:0] preset, int periods_after);
    int last_clock;
    en = 1'b0;
    monitoring = 1'b0;
    repeat (2) @(negedge clk);
    start_run(label);
    model.extra_offset = offset;
    vin = level;
    cal_skip = skip;
    trim_preset = preset;
    run_skip = skip;
    run_preset = preset;
    decided = 'x;
    residual_base = 0.0;
    done_clock = 0;
    monitoring = 1'b1;
    en = 1'b1;
    last_clock = ((skip ? RESET_PERIODS : DONE_PERIOD) + periods_after) * TICKS + 1;
    while (clocks < last_clock || (done_clock == 0 && clocks <= DONE_LIMIT_CLOCKS)) @(negedge clk);
    if (done_clock == 0)
      fail(DONE_TIME, "no done within 128 Fs clocks of enable");
    else if (done_clock > DONE_LIMIT_CLOCKS)
      fail(DONE_TIME, $sformatf("done %.2f Fs clocks after enable", (done_clock - 0.5) / TICKS));
  endtask

  // SEQUENCE
  initial begin : steps
    string activity;
    real offset;

    // Phase table against its own pairs and the DAC window
    start_run("phase table");
    #1;
    for (int k = 0; k < TICKS * 4; k++) begin
      tick = k / 4;
      check_phases(expected_phases[k], $sformatf("in tick %0d (table row %0d)", tick, k), 1'b0);
    end

    // Reset held with the inputs at several values
    start_run("reset");
    for (int level = 0; level < 2; level++)
      for (int skip = 0; skip < 2; skip++)
        for (int preset = 0; preset < 64; preset += 21) begin
          en = level[0];
          cal_skip = skip[0];
          trim_preset = preset[5:0];
          repeat (2) @(negedge clk);
          check_reset($sformatf("rst_n low, en %0d, cal_skip %0d, trim_preset %0d", level, skip, preset));
        end
    en = 1'b0;
    rst_n = 1'b1;
    repeat (3) begin
      @(negedge clk);
      check_reset("rst_n high, en low");
    end

    // Preset codes
    for (int preset = 0; preset < 64; preset += 21)
      calibrate($sformatf("cal_skip, trim_preset %0d", preset), 0.0, VCM, 1'b1, preset[5:0], 3);

    // Reset in normal operation
    start_run("reset after done");
    @(negedge clk);
    monitoring = 1'b0;
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    check_reset("rst_n low after done");
    en = 1'b0;
    rst_n = 1'b1;

    // Offset sweep
    for (int n = 0; n < OFFSETS + 4; n++) begin
      if (n < OFFSETS) offset = OFFSET_SPAN_V * (2.0 * n / (OFFSETS - 1) - 1.0);
      else offset = (n % 2 ? 1.0 : -1.0) * (n < OFFSETS + 2 ? 0.046 : 0.052);
      calibrate($sformatf("offset %.1f mV", offset * 1.0e3), offset,
                VCM + (n % 2 ? INPUT_STEP_V : -INPUT_STEP_V), 1'b0, 6'd0, 2);
    end

    // Normal operation with a tone
    calibrate("tone after done", 0.0033, VCM, 1'b0, 6'd0, 1);
    tone_on = 1'b1;
    if ($value$plusargs("activity=%s", activity)) begin
      $dumpfile(activity);
      $dumpvars(0, autoscip_tb.ctrl);
    end
    while (clocks < (DONE_PERIOD + 1 + ACTIVITY_PERIODS) * TICKS + 1) @(negedge clk);

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
