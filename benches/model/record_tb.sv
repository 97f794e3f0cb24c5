// Records the model's input and output samples from enable, with the controller as RTL.
`timescale 1ps / 1ps

module record_tb;

  localparam int HALF_TICK_PS = 36169;   // 13.824 MHz master clock
  localparam int TICKS = 36;
  localparam int DAC_TICK = 20;          // the DAC moves in phi2, as in the transistor benches
  localparam real VCM = 1.5;
  localparam int MAX_PERIODS = 4000;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic cal_skip;
  logic [5:0] trim_preset;
  logic cmp_n;
  logic phi1, phi1e, phi2, phi2e, rs, s0, s1, s2, s2e, s2o;
  logic t0, t1, t2, t0e, t0o, t1e, t1o, az, latch, rst_int, insel;
  logic [5:0] trim;
  logic half, cmp_pd, done, sync;
  real vin, vout;

  autoscip_ctrl ctrl (.*);

  autoscip_model model (
      .vin(vin), .vcm(VCM), .phi1(phi1), .phi1e(phi1e), .phi2(phi2), .phi2e(phi2e), .rs(rs),
      .s0(s0), .s1(s1), .s2(s2), .s2e(s2e), .s2o(s2o), .t0(t0), .t1(t1), .t2(t2),
      .t0e(t0e), .t0o(t0o), .t1e(t1e), .t1o(t1o), .az(az), .latch(latch), .rst_int(rst_int),
      .insel(insel), .trim(trim), .half(half), .cmp_pd(cmp_pd), .vout(vout), .cmp_n(cmp_n)
  );

  always #HALF_TICK_PS clk = ~clk;

  // STIMULUS
  real levels[MAX_PERIODS];
  int  level_count;
  int  period = -1;
  int  record;

  initial begin
    string path;
    int handle, preset, skip;
    real value;
    if (!$value$plusargs("levels=%s", path)) $fatal(1, "record_tb: no +levels=FILE");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "record_tb: cannot open %s", path);
    level_count = 0;
    while (!$feof(handle) && level_count < MAX_PERIODS) begin
      if ($fscanf(handle, "%f\n", value) != 1) $fatal(1, "record_tb: unreadable level %0d", level_count);
      levels[level_count++] = value;
    end
    $fclose(handle);
    if (!$value$plusargs("cal_skip=%d", skip)) skip = 0;
    if (!$value$plusargs("preset=%d", preset)) preset = 0;
    cal_skip = skip[0];
    trim_preset = preset[5:0];
    if (!$value$plusargs("record=%s", path)) $fatal(1, "record_tb: no +record=FILE");
    record = $fopen(path, "w");
    if (record == 0) $fatal(1, "record_tb: cannot open %s", path);
    vin = levels[0];

    #1500000 rst_n = 1'b1;
    #500000 en = 1'b1;
  end

  // Period k presents levels[k] to the loop; the DAC moves to the next level in phi2. The
  // run goes on for two periods after the last level, so that slot 2 of the last period,
  // which is taken in the next, is recorded.
  event last_level;

  always @(posedge sync) begin
    period++;
    if (period + 1 >= level_count) -> last_level;
    else #(DAC_TICK * 2 * HALF_TICK_PS) vin = levels[period + 1];
  end

  initial begin
    @(last_level);
    #(2 * TICKS * 2 * HALF_TICK_PS);
    $fflush(record);
    $finish;
  end

  // SAMPLES
  // Each sample is the level at the end of its window: the loop input when phi1e opens, and
  // each output slot at the end of its transfer. Slot 2 of a period is given in the next.
  always @(negedge phi1e) if (period >= 0) $fwrite(record, "x %0d %.9e\n", period, insel ? vin - VCM : 0.0);
  always @(negedge t0) $fwrite(record, "y %0d 0 %.9e\n", period, vout - VCM);
  always @(negedge t1) $fwrite(record, "y %0d 1 %.9e\n", period, vout - VCM);
  always @(negedge t2) $fwrite(record, "y %0d 2 %.9e\n", period - 1, vout - VCM);
  always @(posedge done) $fwrite(record, "done %0d %0d\n", period, trim);

endmodule
