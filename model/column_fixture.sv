// Column model with its bench sources
`timescale 1ns / 1fs

module column_fixture #(
  parameter real PERIOD_NS = 25.0,
  parameter real FIRST_NS = 200.0
) (
  input  logic [3:0] dither,
  input  real        level_mv,
  input  logic       hold_l,
  input  logic [5:0] trim,
  output logic       clk,
  output logic       comp,
  output real        coarse_mv
);

  real fine_mv;
  real fine_slope;
  real vref_mv;
  real pixel_mv;

  column_sources #(.PERIOD_NS(PERIOD_NS), .FIRST_NS(FIRST_NS)) sources (
    .dither(dither), .level_mv(level_mv), .clk(clk), .coarse_mv(coarse_mv),
    .fine_mv(fine_mv), .fine_slope(fine_slope), .vref_mv(vref_mv), .pixel_mv(pixel_mv)
  );

  column_model model (
    .hold_l(hold_l), .trim(trim), .coarse_mv(coarse_mv), .fine_mv(fine_mv),
    .fine_slope(fine_slope), .vref_mv(vref_mv), .pixel_mv(pixel_mv), .comp(comp)
  );

endmodule
