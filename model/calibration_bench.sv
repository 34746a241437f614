// Calibration bench on the column model
`timescale 1ns / 1fs

module calibration_bench;

  parameter int PAIRS = 64;

  localparam real PERIOD_NS = 25.0;
  localparam real FIRST_NS = 200.0;
  localparam int CYCLES = 96;
  localparam int TARGET = 32 * PAIRS;

  `include "controlled_column.svh"

  // Conversions seen at the ports
  int conversions;
  int hold_step;
  int hold_trim;
  int hold_dither;
  int failures;

  always @(posedge hold_l) begin
    hold_step = $rtoi((coarse_mv - 530.0) / 32.0 + 0.5);
    hold_trim = trim;
    hold_dither = dither;
  end

  // Search decisions rebuilt from the port figures
  int lower_count;
  int lower_step;
  int first_step;

  bit cal_busy_seen;

  `include "search_rules.svh"

  function automatic void fail(input string message);
    failures++;
    $display("FAIL %s", message);
  endfunction

  always @(posedge clk) begin
    if (valid && cal_busy_seen) begin
      int fine_count;
      fine_count = 32 * hold_step + 40 - code;
      conversions++;
      if (conversions == 1) begin
        first_step = hold_step;
        $display("first conversion: code %0d, held step %0d, fine count %0d", code, hold_step,
                 fine_count);
      end else begin
        if (hold_trim != expected_trial)
          fail($sformatf("pass %0d pair %0d: trim %0d, expected %0d", pass, pair, hold_trim,
                         expected_trial));
        if (hold_dither != pair % 16)
          fail($sformatf("pass %0d pair %0d: dither %0d", pass, pair, hold_dither));
        if (fine_count == 64)
          overrun = 1'b1;
        if ((conversions % 2) == 0) begin
          lower_count = fine_count;
          lower_step = hold_step;
        end else begin
          if (hold_step != lower_step + 1)
            fail($sformatf("pass %0d pair %0d: holds at %0d and %0d", pass, pair, lower_step,
                           hold_step));
          span_sum += fine_count - lower_count;
          pair++;
          if (pair == PAIRS)
            judge_pass();
        end
      end
    end
  end

  // Check every output for unknown bits
  task automatic check_known(input string when);
    if ((^{hold_l, valid, cal_busy, cal_error, trim, dither, code, cds}) === 1'bx)
      fail($sformatf("unknown output %s: hold_l %b valid %b cal_busy %b trim %b dither %b code %b cds %b",
                     when, hold_l, valid, cal_busy, trim, dither, code, cds));
  endtask

  initial begin
    int trim_value;
    int limit;
    real cycles;
    conversions = 0;
    failures = 0;
    search_start();
    cal_busy_seen = 1'b0;
    rst_n = 1'b0;
    start = 1'b0;
    sample_reset = 1'b0;
    cal = 1'b0;
    if (!$value$plusargs("level_mv=%f", level_mv))
      $fatal(1, "calibration_bench: no calibration level, give +level_mv=MV");
    trim_value = 21;
    void'($value$plusargs("trim_in=%d", trim_value));
    trim_in = 6'(trim_value);

    // Release reset and check the outputs
    #110;
    check_known("after reset");
    if (trim !== trim_in)
      fail($sformatf("trim %0d before calibration, expected trim_in %0d", trim, trim_in));
    rst_n = 1'b1;

    // Start the calibration on a conversion boundary
    #(FIRST_NS - 110.0 - PERIOD_NS / 2.0);
    cal = 1'b1;
    #(PERIOD_NS);
    cal = 1'b0;
    if (!cal_busy)
      fail("cal_busy did not rise");
    cal_busy_seen = 1'b1;

    // Wait for the end of the search
    limit = (1 + 14 * PAIRS + 2) * CYCLES;
    for (int i = 0; i < limit && cal_busy; i++)
      @(posedge clk);
    if (cal_busy)
      $fatal(1, "calibration_bench: calibration still busy after %0d cycles", limit);
    cycles = ($realtime - FIRST_NS) / PERIOD_NS;
    @(negedge clk);
    check_known("after calibration");

    // Compare the found code with the rebuilt search
    if (pass != 7 && !(pass == 6 && expected_found == 63))
      fail($sformatf("%0d passes seen", pass));
    if (cal_error !== expected_error)
      fail($sformatf("cal_error %b after calibration, the passes give %b", cal_error, expected_error));
    if (!expected_error && trim != expected_found)
      fail($sformatf("trim %0d after calibration, the passes give %0d", trim, expected_found));
    if (expected_error && trim != trim_in)
      fail($sformatf("trim %0d after a failed calibration, trim_in is %0d", trim, trim_in));
    $display("first step %0d", lower_step);
    $display("search ended at trim %0d", expected_found);
    $display("calibration error %0d", cal_error);
    $display("found trim %0d", trim);
    $display("cycles %0d", $rtoi(cycles + 0.5));
    $display("failures %0d", failures);
    if (failures > 0)
      $fatal(1, "calibration_bench: %0d failures", failures);
    $finish;
  end

endmodule
