// Boundary bench on the column model
`timescale 1ns / 1fs

module boundary_bench;

  localparam real PERIOD_NS = 25.0;
  localparam real FIRST_NS = 200.0;
  localparam real SPAN_NS = 96 * PERIOD_NS;
  localparam real RAMP_DELAY_NS = 5.0;
  localparam int PAIRS = 3;

  logic       clk;
  logic       comp;
  logic       hold_l;
  logic [5:0] trim;
  logic [3:0] dither;
  real        level_mv;
  real        coarse_mv;

  column_fixture #(.PERIOD_NS(PERIOD_NS), .FIRST_NS(FIRST_NS)) column (
    .dither(dither), .level_mv(level_mv), .hold_l(hold_l), .trim(trim), .clk(clk),
    .comp(comp), .coarse_mv(coarse_mv)
  );

  int  steps [PAIRS];
  real below_mv;
  real last_edge_ns;
  int  trips_file;

  // Write every comp edge as a steep ramp through half scale
  always @(comp) if ($realtime > 0.0) begin
    real before_ns;
    real after_ns;
    before_ns = $realtime - 0.0005;
    after_ns = $realtime + 0.0005;
    if (before_ns <= last_edge_ns)
      $fatal(1, "boundary_bench: comp edges closer than 1 ps at %.6f ns", $realtime);
    $fdisplay(trips_file, " %.15e  %.3f", before_ns * 1.0e-9, comp ? 0.0 : 1.0);
    $fdisplay(trips_file, " %.15e  %.3f", after_ns * 1.0e-9, comp ? 1.0 : 0.0);
    last_edge_ns = after_ns;
  end

  initial begin
    int  trim_value;
    int  plan_file;
    int  step;
    real start_ns;
    steps = '{1, 14, 29};
    dither = 4'd0;
    hold_l = 1'b0;
    last_edge_ns = 0.0;
    if (!$value$plusargs("trim=%d", trim_value) || trim_value < 0 || trim_value > 63)
      $fatal(1, "boundary_bench: give +trim=CODE with a code of 0 .. 63");
    trim = 6'(trim_value);
    below_mv = 14.0;
    void'($value$plusargs("below_mv=%f", below_mv));
    level_mv = 530.0 + 32.0 * steps[0] - below_mv;

    plan_file = $fopen("boundary_plan.txt", "w");
    trips_file = $fopen("boundary_trips.txt", "w");
    if (plan_file == 0 || trips_file == 0)
      $fatal(1, "boundary_bench: cannot write the plan or the trips in the run folder");
    $fdisplay(plan_file, "period %.6e", PERIOD_NS * 1.0e-9);
    $fdisplay(trips_file, " time             v(comp)");
    $fdisplay(trips_file, " %.15e  %.3f", 0.0, 0.0);

    // Force each hold at k and k + 1, with the pixel below step k
    for (int conversion = 0; conversion < 2 * PAIRS; conversion++) begin
      step = steps[conversion / 2] + conversion % 2;
      start_ns = FIRST_NS + conversion * SPAN_NS;
      #(start_ns + 1.0 - $realtime);
      level_mv = 530.0 + 32.0 * steps[conversion / 2] - below_mv;
      #(start_ns + (step + 1) * PERIOD_NS - $realtime);
      hold_l = 1'b1;
      #(start_ns + SPAN_NS - $realtime);
      hold_l = 1'b0;
      $fdisplay(plan_file, "hold %0d %.6f %.9e %.9e", step, level_mv / 1000.0,
                (start_ns + 32 * PERIOD_NS + RAMP_DELAY_NS) * 1.0e-9,
                (start_ns + SPAN_NS) * 1.0e-9);
    end

    #(PERIOD_NS);
    $fdisplay(trips_file, " %.15e  %.3f", $realtime * 1.0e-9, comp ? 1.0 : 0.0);
    $fclose(plan_file);
    $fclose(trips_file);
    $display("boundary_bench: trim %0d, %0d holds written", trim_value, 2 * PAIRS);
    $finish;
  end

endmodule
