// Controller with one input and one output vector, the port shape that ngspice's d_cosim takes.
// The time unit is also the tolerance of ngspice's Icarus bridge for an analog step that is
// rejected after Icarus has passed a clock edge; the controller, which has no delays and acts on
// rising edges only, inherits it (doc/notes/cosim-time-unit.md).
`timescale 10ns / 10ns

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

endmodule
