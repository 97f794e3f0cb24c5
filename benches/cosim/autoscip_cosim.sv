// Controller with one input and one output vector, the port shape that ngspice's d_cosim takes.
// A 1 ps unit keeps every output at the one lag that d_cosim's output delay sets; with a 10 ns
// unit the lag wandered by up to 5.6 ns from period to period.
`timescale 1ps / 1ps

module autoscip_cosim (
    input  logic [10:0] din,
    output logic [30:0] dout
);

  autoscip_ctrl ctrl (
      .clk(din[10]),
      .rst_n(din[9]),
      .en(din[8]),
      .cal_skip(din[7]),
      .trim_preset(din[6:1]),
      .cmp_n(din[0]),
      .phi1(dout[30]),
      .phi1e(dout[29]),
      .phi2(dout[28]),
      .phi2e(dout[27]),
      .rs(dout[26]),
      .s0(dout[25]),
      .s1(dout[24]),
      .s2(dout[23]),
      .s2e(dout[22]),
      .s2o(dout[21]),
      .t0(dout[20]),
      .t1(dout[19]),
      .t2(dout[18]),
      .t0e(dout[17]),
      .t0o(dout[16]),
      .t1e(dout[15]),
      .t1o(dout[14]),
      .az(dout[13]),
      .latch(dout[12]),
      .rst_int(dout[11]),
      .insel(dout[10]),
      .trim(dout[9:4]),
      .half(dout[3]),
      .cmp_pd(dout[2]),
      .done(dout[1]),
      .sync(dout[0])
  );

  // PROGRESS
  // Written to the run's log every four Fs periods, about 4% of a tone run.
  int periods = 0;
  always @(posedge dout[0]) begin
    periods++;
    if (periods % 4 == 0) $display("progress: %0.1f us simulated", $realtime / 1.0e6);
  end

endmodule
