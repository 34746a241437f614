// Controller wrapper for d_cosim
`timescale 1ns / 1ps

module column_controller_cosim (
  input  wire [11:0] din,
  output wire [32:0] dout
);

  column_controller controller (
    .clk          (din[0]),
    .rst_n        (din[1]),
    .start        (din[2]),
    .sample_reset (din[3]),
    .cal          (din[4]),
    .comp         (din[5]),
    .trim_in      (din[11:6]),
    .hold_l       (dout[0]),
    .valid        (dout[1]),
    .cal_busy     (dout[2]),
    .trim         (dout[8:3]),
    .dither       (dout[12:9]),
    .code         (dout[22:13]),
    .cds          (dout[32:23])
  );

endmodule
