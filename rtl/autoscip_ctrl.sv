// Phase generator and start-up offset calibration of the autoscip interpolator.

module autoscip_ctrl (
    input  logic       clk,          // 13.824 MHz master clock, 36 ticks per Fs period
    input  logic       rst_n,
    input  logic       en,
    input  logic       cal_skip,
    input  logic [5:0] trim_preset,
    input  logic       cmp_n,        // comparator through the down-shifter, low when vout > vcm

    output logic       phi1,
    output logic       phi1e,
    output logic       phi2,
    output logic       phi2e,
    output logic       rs,
    output logic       s0,
    output logic       s1,
    output logic       s2,
    output logic       s2e,
    output logic       s2o,
    output logic       t0,
    output logic       t1,
    output logic       t2,
    output logic       t0e,
    output logic       t0o,
    output logic       t1e,
    output logic       t1o,
    output logic       az,
    output logic       latch,
    output logic       rst_int,
    output logic       insel,
    output logic [5:0] trim,
    output logic       half,
    output logic       cmp_pd,
    output logic       done,
    output logic       sync
);

  localparam int TICKS = 36;
  localparam int RESET_PERIODS = 2;
  localparam int WAIT_PERIODS = 64;
  localparam int COMPARE_TICK = 24;

  typedef enum logic [2:0] {
    IDLE,
    RESET,
    SETTLE,
    SEARCH,
    DONE
  } state_t;

  state_t     state;
  logic [5:0] tick;
  logic       odd;
  logic [6:0] periods;
  logic [2:0] bit_index;
  logic       above;
  logic       trimmed;   // the search has run since enable

  wire running = (state != IDLE);
  wire period_end = (tick == TICKS - 1);
  wire searching = (state == SEARCH);

  // TICK AND PERIOD COUNTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tick <= '0;
      odd  <= 1'b0;
    end else if (!running) begin
      tick <= '0;
      odd  <= 1'b0;
    end else if (period_end) begin
      tick <= '0;
      odd  <= ~odd;
    end else begin
      tick <= tick + 6'd1;
    end
  end

  // CALIBRATION SEQUENCE
  // Code 31 with the half-LSB cell gives zero shift, so the loop settles untrimmed. The search
  // keeps a bit while vout is below vcm and so ends up to one LSB below it; the half-LSB cell is
  // off during the search and on after it, which centres the residual on zero.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      periods   <= '0;
      bit_index <= '0;
      trim      <= '0;
      above     <= 1'b0;
      trimmed   <= 1'b0;
    end else if (!en) begin
      state   <= IDLE;
      periods <= '0;
      trimmed <= 1'b0;
    end else begin
      if (searching && tick == COMPARE_TICK) above <= ~cmp_n;

      case (state)
        IDLE: begin
          state   <= RESET;
          periods <= '0;
          trim    <= cal_skip ? trim_preset : 6'b011111;
        end
        RESET:
        if (period_end) begin
          periods <= periods + 7'd1;
          if (periods == RESET_PERIODS - 1) begin
            periods <= '0;
            if (cal_skip) begin
              state <= DONE;
            end else begin
              state <= SETTLE;
            end
          end
        end
        SETTLE:
        if (period_end) begin
          periods <= periods + 7'd1;
          if (periods == WAIT_PERIODS - 1) begin
            state     <= SEARCH;
            bit_index <= 3'd5;
            trim      <= 6'b100000;
          end
        end
        SEARCH:
        if (period_end) begin
          // A trial bit stays only where vout is still below vcm.
          if (above) trim[bit_index] <= 1'b0;
          if (bit_index == 3'd0) begin
            state   <= DONE;
            trimmed <= 1'b1;
          end else begin
            bit_index <= bit_index - 3'd1;
            trim[bit_index-1] <= 1'b1;
          end
        end
        default: ;
      endcase
    end
  end

  // PHASES
  // Registered so that every output changes on the clock edge with no decode glitch. The
  // edges share 12 ticks of the 36, because every tick with an edge costs the analog
  // simulation far more than a quiet one.
  // The node reset stays closed while the controller is held or disabled, so that the
  // buffer's input sits at vcm while its bias starts, instead of floating on the input pair.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {phi1, phi1e, phi2, phi2e, s0, s1, s2, s2e, s2o} <= '0;
      {t0, t1, t2, t0e, t0o, t1e, t1o, az, latch, sync} <= '0;
      rs <= 1'b1;
    end else begin : decode
      logic [5:0] next;
      logic       next_odd;
      next     = (!running || period_end) ? 6'd0 : tick + 6'd1;
      next_odd = (!running) ? 1'b0 : (period_end ? ~odd : odd);
      if (!en) begin
        {phi1, phi1e, phi2, phi2e, s0, s1, s2, s2e, s2o} <= '0;
        {t0, t1, t2, t0e, t0o, t1e, t1o, az, latch, sync} <= '0;
        rs <= 1'b1;
      end else begin
        phi1  <= next < 13;
        phi1e <= next < 12;
        phi2  <= next >= 16 && next < 28;
        phi2e <= next >= 16 && next < 27;
        rs    <= (next >= 1 && next < 3) || (next >= 13 && next < 15) || (next >= 25 && next < 27);
        // s0 waits for phi2e to open, because a kick of y0 on v2 while A is still on the
        // second integrator's input leaves a charge that depends on the v2 level.
        s0    <= next >= 28 || next < 15;
        s1    <= next >= 1 && next < 15;
        s2    <= next >= 13 && next < 15;
        // The delayed copies are free from tick 1 of their period, and sampling from then on
        // leaves the second integrator twelve ticks to settle from their kick, where the two
        // ticks after s2 alone were too short.
        s2e   <= next >= 1 && next < 15 && !next_odd;
        s2o   <= next >= 1 && next < 15 && next_odd;
        t0    <= next >= 16 && next < 24;
        t1    <= next >= 28;
        t2    <= next >= 4 && next < 12;
        // Copies sampled in one period give their charge in T0 and T1 of the next.
        t0e   <= next >= 16 && next < 24 && next_odd;
        t0o   <= next >= 16 && next < 24 && !next_odd;
        t1e   <= next >= 28 && next_odd;
        t1o   <= next >= 28 && !next_odd;
        az    <= searching && next >= 1 && next < 15;
        latch <= searching && next >= 22 && next < 24;
        sync  <= next < 13;
      end
    end
  end

  // STATIC CONTROLS
  assign rst_int = (state == IDLE) || (state == RESET);
  assign insel   = (state == DONE);
  assign half    = (state == SETTLE) || trimmed;
  assign cmp_pd  = !((state == SETTLE) || searching);
  assign done    = (state == DONE);

endmodule
