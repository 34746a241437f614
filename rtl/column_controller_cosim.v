// Controller wrapper for d_cosim
`timescale 1ns / 1ps

// The output vector must stay within 32 bits: ngspice's vlnggen glue drops
// the bits above 31, which turned a CDS code of 670 into 414. cal_busy,
// cal_error and dither therefore stay inside, and the benches do without them.
module column_controller_cosim (
  input  wire [11:0] din,
  output wire [27:0] dout
);

  /* verilator lint_off UNUSEDSIGNAL */
  wire       cal_busy;
  wire       cal_error;
  wire [3:0] dither;
  /* verilator lint_on UNUSEDSIGNAL */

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
    .cal_busy     (cal_busy),
    .cal_error    (cal_error),
    .trim         (dout[7:2]),
    .dither       (dither),
    .code         (dout[17:8]),
    .cds          (dout[27:18])
  );

endmodule
