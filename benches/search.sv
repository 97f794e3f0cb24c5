// Offset search of the controller against a comparator model, swept across the trim span.
`timescale 1ns / 1ps

module search;

  localparam real TICK_NS = 1.0e3 / 13.824;
  localparam int OFFSETS = 201;
  localparam real OFFSET_SPAN_MV = 40.0;      // offsets from -40 to +40 mV
  localparam int LIMIT_CLOCKS = 128 * 36;      // done within 128 Fs clocks of enable
  localparam int LSB_COUNT = 3;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic cmp_n;
  logic phi1, phi1e, phi2, phi2e, rs, s0, s1, s2, s2e, s2o;
  logic t0, t1, t2, t0e, t0o, t1e, t1o, az, latch, rst_int, insel;
  logic [5:0] trim;
  logic half, cmp_pd, done, sync;

  real offset_mv;
  real lsb_mv;
  real lsb_uv[LSB_COUNT] = '{1350.0, 1500.0, 1650.0};   // rppd bcs, nominal, wcs
  real vout_mv;

  always #(TICK_NS / 2) clk = ~clk;

  autoscip_ctrl ctrl (
      .clk, .rst_n, .en, .cal_skip(1'b0), .trim_preset(6'd0), .cmp_n,
      .phi1, .phi1e, .phi2, .phi2e, .rs, .s0, .s1, .s2, .s2e, .s2o,
      .t0, .t1, .t2, .t0e, .t0o, .t1e, .t1o, .az, .latch, .rst_int, .insel,
      .trim, .half, .cmp_pd, .done, .sync
  );

  // COMPARATOR MODEL
  // The trim DAC shifts vout by (code - 31.5) LSB, and the half cell by half an LSB more.
  always @* begin
    vout_mv = offset_mv + lsb_mv * ($itor(trim) - 31.5 + (half ? 0.5 : 0.0));
    cmp_n   = !(vout_mv > 0.0);
  end

  // SWEEP
  initial begin : sweep
    real low, high, worst_low, worst_high;
    int clocks, worst_clocks, misses;
    worst_low = 1.0e9;
    worst_high = -1.0e9;
    worst_clocks = 0;
    misses = 0;
    for (int k = 0; k < LSB_COUNT; k++) begin
      lsb_mv = lsb_uv[k] / 1000.0;
      low = 1.0e9;
      high = -1.0e9;
      for (int n = 0; n < OFFSETS; n++) begin
        offset_mv = -OFFSET_SPAN_MV + 2.0 * OFFSET_SPAN_MV * n / (OFFSETS - 1);
        rst_n = 1'b0;
        en = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        en = 1'b1;
        clocks = 0;
        while (!done && clocks <= LIMIT_CLOCKS) begin
          @(negedge clk);
          clocks++;
        end
        if (!done) begin
          $display("search: no done %0d clocks after enable, offset %0.2f mV", clocks, offset_mv);
          $fatal(1);
        end
        if (clocks > worst_clocks) worst_clocks = clocks;
        if (vout_mv < low) low = vout_mv;
        if (vout_mv > high) high = vout_mv;
        if (vout_mv < -0.5 * lsb_mv || vout_mv > 0.5 * lsb_mv) misses++;
      end
      $display("lsb%0.0f_residual_low_mv = %0.4f", lsb_uv[k], low);
      $display("lsb%0.0f_residual_high_mv = %0.4f", lsb_uv[k], high);
      if (low / lsb_mv < worst_low) worst_low = low / lsb_mv;
      if (high / lsb_mv > worst_high) worst_high = high / lsb_mv;
    end
    $display("residual_low_lsb = %0.4f", worst_low);
    $display("residual_high_lsb = %0.4f", worst_high);
    $display("outside_half_lsb = %0d", misses);
    $display("done_clocks_max = %0.3f", worst_clocks / 36.0);
    $finish(0);
  end

endmodule
