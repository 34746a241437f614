// Linearity bench on the column model
`timescale 1ns / 1fs

module linearity_bench;

  parameter int PAIRS = 64;

  localparam real PERIOD_NS = 25.0;
  localparam real FIRST_NS = 200.0;
  localparam int CYCLES = 96;
  localparam int MOST_LEVELS = 200000;

  `include "controlled_column.svh"

  initial begin
    int    trim_value;
    real   from_mv;
    real   to_mv;
    real   step_mv;
    int    levels;
    int    sweep_file;
    real   start_ns;
    real   converted_mv;
    rst_n = 1'b0;
    start = 1'b0;
    sample_reset = 1'b0;
    cal = 1'b0;

    // Read the sweep
    if (!$value$plusargs("trim=%d", trim_value) || trim_value < 0 || trim_value > 63)
      $fatal(1, "linearity_bench: give +trim=CODE with a code of 0 .. 63");
    if (!$value$plusargs("from_mv=%f", from_mv) || !$value$plusargs("to_mv=%f", to_mv)
        || !$value$plusargs("step_mv=%f", step_mv))
      $fatal(1, "linearity_bench: give +from_mv=, +to_mv= and +step_mv= in mV");
    if (step_mv <= 0.0 || to_mv <= from_mv)
      $fatal(1, "linearity_bench: the sweep must rise, from %.5f to %.5f mV by %.5f mV",
             from_mv, to_mv, step_mv);
    levels = $rtoi((to_mv - from_mv) / step_mv + 1.0e-6) + 1;
    if (levels > MOST_LEVELS)
      $fatal(1, "linearity_bench: %0d levels, at most %0d", levels, MOST_LEVELS);
    trim_in = 6'(trim_value);
    level_mv = from_mv;
    sweep_file = $fopen("linearity_sweep.txt", "w");
    if (sweep_file == 0)
      $fatal(1, "linearity_bench: cannot write linearity_sweep.txt in the run folder");

    // Release reset, then convert back to back from the first edge
    #110;
    rst_n = 1'b1;
    #(FIRST_NS - 110.0 - PERIOD_NS / 2.0);
    start = 1'b1;

    // Set each level 1 ns into its conversion. valid and the code of the
    // conversion before it show from the same edge.
    for (int index = 0; index <= levels; index++) begin
      start_ns = FIRST_NS + index * CYCLES * PERIOD_NS;
      #(start_ns + 1.0 - $realtime);
      if (index > 0) begin
        if (!valid)
          $fatal(1, "linearity_bench: no valid code after conversion %0d", index - 1);
        $fdisplay(sweep_file, "%.5f %0d", converted_mv, code);
      end
      if (index < levels) begin
        converted_mv = from_mv + index * step_mv;
        level_mv = converted_mv;
      end
    end
    $fclose(sweep_file);
    $display("linearity_bench: trim %0d, %0d levels from %.5f to %.5f mV", trim_value, levels,
             from_mv, from_mv + (levels - 1) * step_mv);
    $finish;
  end

endmodule
