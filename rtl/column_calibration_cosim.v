// Calibrating controller wrapper for d_cosim
`timescale 1ns / 1ps

// The output vector must stay within 32 bits (see column_controller_cosim.v),
// so this wrapper leaves cds inside and brings out cal_busy, cal_error and
// dither for the calibration bench. PAIRS is fixed when the library is built.
module column_calibration_cosim #(
  parameter PAIRS = 16
) (
  input  wire [11:0] din,
  output wire [23:0] dout
);

  /* verilator lint_off UNUSEDSIGNAL */
  wire [9:0] cds;
  /* verilator lint_on UNUSEDSIGNAL */

  column_controller #(.PAIRS(PAIRS)) controller (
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
    .cal_error    (dout[3]),
    .trim         (dout[9:4]),
    .dither       (dout[13:10]),
    .code         (dout[23:14]),
    .cds          (cds)
  );

endmodule
