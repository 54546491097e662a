`timescale 1ns/1ps

// kirs_sar behind one input and one output vector for ngspice d_cosim
//
// The output vector is split over two ports because the Icarus shim of ngspice-45 hangs on a
// port wider than 32 bits. The ngspice instance lists dout_high then dout_low, which is the
// order of dout[49:0].
module kirs_sar_cosim (
  input  wire [3:0]  din,
  output wire [17:0] dout_high,
  output wire [31:0] dout_low
);

  wire [49:0] dout;

  assign {dout_high, dout_low} = dout;

  kirs_sar #(.HOLD_CYCLES(64)) sar (
    .clk     (din[3]),
    .rst_n   (din[2]),
    .pd      (din[1]),
    .comp    (din[0]),
    .sample  (dout[49]),
    .comp_en (dout[48]),
    .ctl_pa  (dout[47:39]),
    .ctl_pb  (dout[38:30]),
    .ctl_na  (dout[29:21]),
    .ctl_nb  (dout[20:12]),
    .data    (dout[11:2]),
    .valid   (dout[1]),
    .ready   (dout[0])
  );

endmodule
