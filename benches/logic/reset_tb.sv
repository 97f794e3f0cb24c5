// Reset test of the controller, counting the output bits left unknown after reset.
`timescale 1ps / 1ps

module reset_tb;

  localparam int HALF_TICK_PS = 36169;   // 13.824 MHz master clock
  localparam int TICKS = 36;
  localparam int RESET_CLOCKS = 4;
  localparam int IDLE_CLOCKS = 4;
  localparam int RUN_PERIODS = 76;       // past done, which comes after 72
  localparam int SKIP_PERIODS = 4;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic cal_skip = 1'b0;
  logic [5:0] trim_preset = 6'd0;
  logic cmp_n = 1'b1;
  logic phi1, phi1e, phi2, phi2e, rs, s0, s1, s2, s2e, s2o;
  logic t0, t1, t2, t0e, t0o, t1e, t1o, az, latch, rst_int, insel;
  logic [5:0] trim;
  logic half, cmp_pd, done, sync;

  autoscip_ctrl ctrl (.*);

  always #HALF_TICK_PS clk = ~clk;

  // OUTPUTS
  localparam int OUTPUTS = 31;

  wire [OUTPUTS-1:0] outputs = {phi1, phi1e, phi2, phi2e, rs, s0, s1, s2, s2e, s2o, t0, t1, t2, t0e, t0o,
                                t1e, t1o, az, latch, rst_int, insel, trim, half, cmp_pd, done, sync};
  string output_name[OUTPUTS] = '{"phi1", "phi1e", "phi2", "phi2e", "rs", "s0", "s1", "s2", "s2e", "s2o",
                                  "t0", "t1", "t2", "t0e", "t0o", "t1e", "t1o", "az", "latch", "rst_int",
                                  "insel", "trim[5]", "trim[4]", "trim[3]", "trim[2]", "trim[1]", "trim[0]",
                                  "half", "cmp_pd", "done", "sync"};

  // Each output bit counts once, at the first moment it is seen unknown.
  bit [OUTPUTS-1:0] unknown = '0;
  string moment = "start";

  task automatic look;
    for (int k = 0; k < OUTPUTS; k++)
      if (!unknown[k] && outputs[OUTPUTS-1-k] !== 1'b0 && outputs[OUTPUTS-1-k] !== 1'b1) begin
        unknown[k] = 1'b1;
        $display("UNKNOWN %s is %b %s", output_name[k], outputs[OUTPUTS-1-k], moment);
      end
  endtask

  // Looked at in the middle of every tick while a moment is set
  bit watching = 1'b0;
  always @(negedge clk) if (watching) look();

  // A plain comparator on the trim code, so that the search takes both decisions.
  always @(posedge latch) cmp_n = trim <= 6'd37;

  task automatic hold_reset(int level, int skip, int preset, int below);
    en = level[0];
    cal_skip = skip[0];
    trim_preset = preset[5:0];
    cmp_n = below[0];
    moment = $sformatf("with rst_n low, en %0d, cal_skip %0d, trim_preset %0d, cmp_n %0d", level, skip, preset, below);
    repeat (RESET_CLOCKS) @(negedge clk);
  endtask

  initial begin
    int preset;
    watching = 1'b1;
    for (int level = 0; level < 2; level++)
      for (int skip = 0; skip < 2; skip++)
        for (int code = 0; code < 3; code++)
          for (int below = 0; below < 2; below++)
            hold_reset(level, skip, 21 * code, below);

    // Released with en low, then enabled
    for (int skip = 0; skip < 2; skip++)
      for (int code = 0; code < 3; code++) begin
        preset = 21 * code;
        hold_reset(0, skip, preset, 1);
        #1 rst_n = 1'b1;
        moment = $sformatf("after reset with en low, cal_skip %0d, trim_preset %0d", skip, preset);
        look();
        repeat (IDLE_CLOCKS) @(negedge clk);
        en = 1'b1;
        moment = $sformatf("after en rose, cal_skip %0d, trim_preset %0d", skip, preset);
        repeat ((skip ? SKIP_PERIODS : RUN_PERIODS) * TICKS) @(negedge clk);
        en = 1'b0;
        repeat (IDLE_CLOCKS) @(negedge clk);
        #1 rst_n = 1'b0;
      end

    // Released with en high
    hold_reset(1, 0, 42, 1);
    #1 rst_n = 1'b1;
    moment = "after reset with en high";
    look();
    repeat (RUN_PERIODS * TICKS) @(negedge clk);

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish(0);
  end

endmodule
