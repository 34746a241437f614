// Column model under the controller
// Included inside a bench module that sets PAIRS, PERIOD_NS and FIRST_NS.

  logic       rst_n;
  logic       start;
  logic       sample_reset;
  logic       cal;
  logic       clk;
  logic       comp;
  logic [5:0] trim_in;
  logic       hold_l;
  logic       valid;
  logic       cal_busy;
  logic       cal_error;
  logic [5:0] trim;
  logic [3:0] dither;
  logic [9:0] code;
  logic [9:0] cds;
  real        level_mv;
  real        coarse_mv;

  column_fixture #(.PERIOD_NS(PERIOD_NS), .FIRST_NS(FIRST_NS)) column (
    .dither(dither), .level_mv(level_mv), .hold_l(hold_l), .trim(trim), .clk(clk),
    .comp(comp), .coarse_mv(coarse_mv)
  );

  column_controller #(.PAIRS(PAIRS)) controller (
    .clk(clk), .rst_n(rst_n), .start(start), .sample_reset(sample_reset), .cal(cal),
    .comp(comp), .trim_in(trim_in), .hold_l(hold_l), .valid(valid), .cal_busy(cal_busy),
    .cal_error(cal_error), .trim(trim), .dither(dither), .code(code), .cds(cds)
  );
