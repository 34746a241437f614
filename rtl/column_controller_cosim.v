// Controller wrapper for d_cosim
`timescale 1ns / 1ps

module column_controller_cosim (
  input  wire [10:0] din,
  output wire [27:0] dout
);

  column_controller controller (
    .clk          (din[0]),
    .rst_n        (din[1]),
    .start        (din[2]),
    .sample_reset (din[3]),
    .comp         (din[4]),
    .trim_in      (din[10:5]),
    .hold_l       (dout[0]),
    .valid        (dout[1]),
    .trim         (dout[7:2]),
    .code         (dout[17:8]),
    .cds          (dout[27:18])
  );

endmodule
