// Self-checking controller bench
`timescale 1ns / 1fs

module controller_bench;

  parameter int PAIRS = 16;

  localparam real PERIOD_NS = 25.0;
  localparam real FIRST_NS = 200.0;
  localparam int CYCLES = 96;
  localparam real SPAN_NS = CYCLES * PERIOD_NS;
  localparam real STAIR_BASE_MV = 530.0;
  localparam real STAIR_STEP_MV = 32.0;
  localparam real FINE_START_MV = 8.0;
  localparam real FINE_STEP_MV = 0.98;
  localparam real SAMPLE_AFTER_STEP_NS = 20.0;
  localparam real DECISION_NS = 12.5;
  localparam real ROUNDING_LSB = 0.01;
  localparam int TARGET = 32 * PAIRS;

  `include "controlled_column.svh"

  int checks;
  int failures;

  task automatic check(input bit ok, input string message);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s", message);
    end
  endtask

  // Holds seen at the ports
  int  hold_step;
  int  hold_trim;
  int  hold_dither;
  int  holds;
  int  valid_pulses;
  bit  valid_before;

  always @(posedge hold_l) begin
    hold_step = $rtoi((coarse_mv - STAIR_BASE_MV) / STAIR_STEP_MV + 0.5);
    hold_trim = trim;
    hold_dither = dither;
    holds++;
  end

  // Count valid pulses, each one cycle long
  always @(posedge clk) begin
    if (valid === 1'b1 && valid_before)
      check(1'b0, $sformatf("valid high for two cycles at %.1f ns", $realtime));
    if (valid === 1'b1)
      valid_pulses++;
    valid_before = valid === 1'b1;
  end

  // Expected code from the model's equations
  // The tracked level decides within the 20 ns before the sample once its
  // overdrive reaches 12.5 ns x decision_mv / 20 ns, else one step later.
  // The fine trip falls fine_delay_ns after the ramp, started 8 mV above
  // VREF and falling 0.98 mV a cycle, reaches VREF less the fine table's
  // value at the residue, so with the first fine sample 20 ns after the ramp
  // starts the count is F = ceil((8 + fine) / 0.98 + (fine_delay - 20) / 25).
  // The code 32 k + 40 - F is therefore the floor of the real value x below,
  // and a check takes any code in (x - 1, x], widened by 0.01 LSB for the
  // model's 1 fs rounding of its event times.
  real expected_value;
  int  expected_step;
  bit  expected_late;

  function automatic void model_code(input real pixel_mv, input int trim_code);
    real needed_mv;
    real overdrive_mv;
    real residue_mv;
    real fine_mv;
    needed_mv = DECISION_NS * column.model.decision_mv / SAMPLE_AFTER_STEP_NS;
    expected_step = 31;
    expected_late = 1'b0;
    for (int step = 31; step >= 0; step--) begin
      overdrive_mv = STAIR_BASE_MV + STAIR_STEP_MV * step - pixel_mv - column.model.offset_mv;
      if (overdrive_mv >= needed_mv) begin
        expected_step = step;
        expected_late = 1'b0;
      end else if (overdrive_mv > 0.0) begin
        expected_late = 1'b1;
      end
    end
    residue_mv = STAIR_BASE_MV + STAIR_STEP_MV * expected_step
                 + column.model.pedestal_mv[expected_step] - pixel_mv;
    fine_mv = column.model.trip_below_vref(residue_mv, trim_code);
    expected_value = 32.0 * expected_step + 40.0 - (FINE_START_MV + fine_mv) / FINE_STEP_MV
                     - (column.model.fine_delay_ns - SAMPLE_AFTER_STEP_NS) / PERIOD_NS;
  endfunction

  function automatic int clip(input int value);
    return value < 0 ? 0 : (value > 1023 ? 1023 : value);
  endfunction

  // Wait until half a period before the next frame starts
  task automatic to_frame();
    int  frame;
    real at_ns;
    frame = $rtoi(($realtime - FIRST_NS + PERIOD_NS / 2.0) / SPAN_NS) + 1;
    if ($realtime < FIRST_NS - PERIOD_NS / 2.0)
      frame = 0;
    at_ns = FIRST_NS + frame * SPAN_NS - PERIOD_NS / 2.0;
    #(at_ns - $realtime);
  endtask

  // Wait for valid, at most two frames, and sample the outputs at the falling edge
  task automatic wait_valid(input string what);
    int cycles;
    cycles = 0;
    do begin
      @(negedge clk);
      cycles++;
    end while (valid !== 1'b1 && cycles < 2 * CYCLES + 2);
    check(valid === 1'b1, $sformatf("%s: no valid within %0d cycles", what, cycles));
  endtask

  // Convert one level as a reset or a signal conversion
  task automatic convert(input real pixel_mv, input bit is_reset, output int result);
    to_frame();
    level_mv = pixel_mv;
    sample_reset = is_reset;
    start = 1'b1;
    holds = 0;
    #(PERIOD_NS);
    start = 1'b0;
    sample_reset = 1'b0;
    wait_valid($sformatf("conversion of %.3f mV", pixel_mv));
    result = code;
    check(holds == 1, $sformatf("conversion of %.3f mV: %0d holds", pixel_mv, holds));
    check(hold_l === 1'b0, $sformatf("conversion of %.3f mV: hold_l still high", pixel_mv));
  endtask

  // Convert a reset and a signal level and check both codes and the CDS
  int late_holds;

  task automatic check_level(input real pixel_mv, input bit is_reset, output int result,
                             output real value);
    convert(pixel_mv, is_reset, result);
    model_code(pixel_mv, trim);
    value = expected_value;
    if (expected_late && hold_step == expected_step)
      late_holds++;
    check(hold_step == expected_step, $sformatf("level %.3f mV: held step %0d, expected %0d",
                                                pixel_mv, hold_step, expected_step));
    if (expected_value < 0.0 || expected_value >= 1024.0)
      check(result == clip($rtoi($floor(expected_value))),
            $sformatf("level %.3f mV: code %0d, expected %0d (clipped)", pixel_mv, result,
                      clip($rtoi($floor(expected_value)))));
    else
      check(result <= expected_value + ROUNDING_LSB
            && result > expected_value - 1.0 - ROUNDING_LSB,
            $sformatf("level %.3f mV: code %0d, model value %.3f", pixel_mv, result,
                      expected_value));
  endtask

  task automatic check_pair(input real reset_mv, input real signal_mv);
    int  reset_code;
    int  signal_code;
    real reset_value;
    real signal_value;
    check_level(reset_mv, 1'b1, reset_code, reset_value);
    check_level(signal_mv, 1'b0, signal_code, signal_value);
    check(cds == clip(reset_code - signal_code),
          $sformatf("CDS %0d after codes %0d and %0d", cds, reset_code, signal_code));
    $display("pair %.3f / %.3f mV: codes %0d / %0d (model %.3f / %.3f), CDS %0d", reset_mv,
             signal_mv, reset_code, signal_code, reset_value, signal_value, cds);
  endtask

  // Check the CDS against the level difference where neither code clips
  // At a trim code whose span is exactly 32 LSB, and with one pedestal at
  // every step, one code is 1 mV, so each code is the floor of the level
  // less a constant and the CDS lies within 1 LSB of the difference in mV.
  task automatic check_ideal_cds(input real reset_mv, input real signal_mv);
    real ideal;
    ideal = reset_mv - signal_mv;
    check_pair(reset_mv, signal_mv);
    if (ideal >= 0.0)
      check(cds < ideal + 1.0 + ROUNDING_LSB && cds > ideal - 1.0 - ROUNDING_LSB,
            $sformatf("CDS %0d for a level difference of %.3f mV", cds, ideal));
    else
      check(cds == 0, $sformatf("CDS %0d for a negative difference, expected 0", cds));
  endtask

  // Check a level outside 0.5 to 1.5 V against its clipped code
  task automatic check_clipped(input real pixel_mv, input int expected);
    int result;
    convert(pixel_mv, 1'b0, result);
    check(result == expected, $sformatf("level %.3f mV: code %0d, expected %0d", pixel_mv, result,
                                        expected));
    $display("level %.3f mV: code %0d", pixel_mv, result);
  endtask

  // Check every output against its reset value
  task automatic check_reset_outputs(input string when);
    check(hold_l === 1'b0 && valid === 1'b0 && cal_busy === 1'b0 && cal_error === 1'b0
          && dither === 4'd0 && code === 10'd0 && cds === 10'd0,
          $sformatf("%s: hold_l %b valid %b cal_busy %b cal_error %b dither %b code %0d cds %0d",
                    when, hold_l, valid, cal_busy, cal_error, dither, code, cds));
    check(trim === trim_in, $sformatf("%s: trim %0d, trim_in %0d", when, trim, trim_in));
  endtask

  // Set trim_in to each value and check that trim follows or holds
  task automatic check_trim_in(input string when, input bit follows, input int held);
    int values [3];
    values = '{0, 63, 32};
    foreach (values[i]) begin
      trim_in = 6'(values[i]);
      #1;
      if (follows)
        check(trim === trim_in, $sformatf("%s: trim %0d with trim_in %0d", when, trim,
                                          trim_in));
      else
        check(trim === 6'(held), $sformatf("%s: trim %0d with trim_in %0d, expected %0d", when,
                                           trim, trim_in, held));
    end
  endtask

  // Reset asynchronously between edges, for a few cycles
  task automatic pulse_reset(input string when);
    #(PERIOD_NS * 0.3);
    rst_n = 1'b0;
    #1;
    check_reset_outputs($sformatf("%s, reset asserted", when));
    repeat (3) @(posedge clk);
    #(PERIOD_NS * 0.3);
    check_reset_outputs($sformatf("%s, reset held", when));
    rst_n = 1'b1;
    @(posedge clk);
    #1;
    check_reset_outputs($sformatf("%s, reset released", when));
  endtask

  // Search rebuilt from the port figures
  // The monitor follows the search rules of the controller's description:
  // it predicts every trial code from the fine counts F = 32 k + 40 - code
  // that the holds give, and the code and flag that the search must end on.
  bit monitor_on;
  int conversions;
  int lower_count;
  int lower_step;
  int first_code;
  int first_held;
  int first_forced;
  int trials [8];
  bit overruns [8];
  int last_sample_counts;

  `include "search_rules.svh"

  task automatic monitor_start();
    conversions = 0;
    search_start();
    first_forced = -1;
    last_sample_counts = 0;
    foreach (trials[i]) begin
      trials[i] = -1;
      overruns[i] = 1'b0;
    end
    monitor_on = 1'b1;
  endtask

  always @(negedge rst_n) monitor_on = 1'b0;

  always @(posedge clk) begin
    if (monitor_on && valid === 1'b1) begin
      int fine_count;
      fine_count = 32 * hold_step + 40 - code;
      conversions++;
      if (conversions == 1) begin
        first_code = code;
        first_held = hold_step;
        first_forced = code < 4 ? 0 : (code - 4) >> 5;
        if (first_forced > 30)
          first_forced = 30;
        check(hold_dither == 0, $sformatf("first calibration conversion: dither %0d", hold_dither));
        check(hold_trim == 32, $sformatf("first calibration conversion: trim %0d", hold_trim));
      end else begin
        check(hold_trim == expected_trial,
              $sformatf("pass %0d pair %0d: trim %0d, expected %0d", pass, pair, hold_trim,
                        expected_trial));
        check(hold_dither == pair % 16,
              $sformatf("pass %0d pair %0d: dither %0d, expected %0d", pass, pair, hold_dither,
                        pair % 16));
        if (fine_count == 64)
          overrun = 1'b1;
        if (fine_count == 63)
          last_sample_counts++;
        if ((conversions % 2) == 0) begin
          lower_count = fine_count;
          lower_step = hold_step;
          check(hold_step == first_forced,
                $sformatf("pass %0d pair %0d: lower hold at step %0d, expected %0d", pass, pair,
                          hold_step, first_forced));
        end else begin
          check(hold_step == lower_step + 1,
                $sformatf("pass %0d pair %0d: holds at %0d and %0d", pass, pair, lower_step,
                          hold_step));
          span_sum += fine_count - lower_count;
          pair++;
          if (pair == PAIRS)
            end_pass();
        end
      end
    end
  end

  // Keep each pass's trial, then judge it by the search rules
  task automatic end_pass();
    trials[pass] = expected_trial;
    overruns[pass] = overrun;
    judge_pass();
  endtask

  // Calibrate and check the search against the monitor and the known answer
  // best < 0 expects the search to run out of trim range.
  task automatic calibrate(input int best, input int limit_passes);
    int  limit;
    int  pulses;
    int  expected_pulses;
    to_frame();
    monitor_start();
    cal = 1'b1;
    #(PERIOD_NS);
    cal = 1'b0;
    check(cal_busy === 1'b1, "cal_busy did not rise");
    check(trim === 6'd32, $sformatf("trim %0d at the start of the search, expected 32", trim));
    pulses = valid_pulses;

    // Wait for the end of the search, or a number of passes
    limit = (1 + 14 * PAIRS + 2) * CYCLES;
    for (int i = 0; i < limit && cal_busy === 1'b1 && pass < limit_passes; i++)
      @(posedge clk);
    if (pass >= limit_passes)
      return;
    check(cal_busy === 1'b0, $sformatf("calibration still busy after %0d cycles", limit));
    @(negedge clk);
    monitor_on = 1'b0;
    pulses = valid_pulses - pulses;
    expected_pulses = 1 + 2 * PAIRS * pass;
    check(pulses == expected_pulses, $sformatf("%0d valid pulses in the search, expected %0d",
                                               pulses, expected_pulses));
    check(pass == 7 || (pass == 6 && expected_found == 63),
          $sformatf("%0d passes, search ended at %0d", pass, expected_found));
    check(dither === 4'd0, $sformatf("dither %0d after calibration", dither));

    // Compare the monitor and the known answer
    check(cal_error === expected_error,
          $sformatf("cal_error %b, the passes give %b", cal_error, expected_error));
    if (!expected_error)
      check(trim == expected_found, $sformatf("trim %0d, the passes give %0d", trim,
                                              expected_found));
    if (best >= 0) begin
      check(cal_error === 1'b0 && trim == best,
            $sformatf("calibration ended on trim %0d, cal_error %b, the column's best code is %0d",
                      trim, cal_error, best));
      check_trim_in("after calibration", 1'b0, best);
    end else begin
      check(cal_error === 1'b1, $sformatf("cal_error %b on a column out of trim range", cal_error));
      check_trim_in("after a calibration error", 1'b1, 0);
    end
    $display("calibration: first code %0d held at step %0d, forced from step %0d, %0d passes, trim %0d, cal_error %0d",
             first_code, first_held, first_forced, pass, trim, cal_error);
  endtask

  // Cases
  string case_name;
  int    best;
  int    value;

  task automatic conversions_case();
    real signal_mv;
    real reset_mv;

    // Signal levels over the range, with reset levels falling from the top
    for (int i = 0; i <= 12; i++) begin
      signal_mv = 500.3 + 83.1 * i;
      reset_mv = 1499.7 - 41.7 * i;
      check_ideal_cds(reset_mv, signal_mv);
    end

    // Levels 2 to 6 mV below a step, which decide one step late
    check_ideal_cds(1470.3, STAIR_BASE_MV + STAIR_STEP_MV * 1 - 3.2);
    check_ideal_cds(1490.0 - 5.6, STAIR_BASE_MV + STAIR_STEP_MV * 14 - 2.4);
    check_ideal_cds(STAIR_BASE_MV + STAIR_STEP_MV * 30 - 4.3, 700.6);
    check(late_holds >= 3, $sformatf("%0d late decisions seen, expected at least 3", late_holds));

    // Levels outside 0.5 to 1.5 V
    check_clipped(0.0, 0);
    check_clipped(300.0, 0);
    check_clipped(490.0, 0);
    check_clipped(1530.0, 1023);
    check_clipped(1600.0, 1023);
    check_clipped(2000.0, 1023);
    check_pair(1800.0, 400.0);
    check(cds == 1023, $sformatf("CDS %0d of a clipped pair, expected 1023", cds));
  endtask

  task automatic calibration_case();
    real level;
    int  held;
    int  forced_step;
    if (!$value$plusargs("level_mv=%f", level))
      $fatal(1, "controller_bench: give +level_mv=MV");
    check_trim_in("before calibration", 1'b1, 0);
    if ($value$plusargs("trim_in=%d", value))
      trim_in = 6'(value);
    level_mv = level;
    calibrate(best, 8);
    if (best >= 0)
      check_pair(1400.2, 650.7);
    if ($value$plusargs("first_held=%d", held))
      check(first_held == held, $sformatf("first conversion held at step %0d, expected %0d",
                                          first_held, held));
    if ($value$plusargs("first_forced=%d", forced_step))
      check(first_forced == forced_step, $sformatf("forced pairs from step %0d, expected %0d",
                                                   first_forced, forced_step));
  endtask

  // One pass of a search that meets a forced conversion near the end of the fine range
  task automatic forced_case();
    int second_trial;
    int overrun_expected;
    if (!$value$plusargs("level_mv=%f", level_mv) || !$value$plusargs("second_trial=%d", second_trial)
        || !$value$plusargs("overrun=%d", overrun_expected))
      $fatal(1, "controller_bench: give +level_mv, +second_trial and +overrun");
    calibrate(0, 1);
    @(negedge clk);
    check(trials[0] == 32, $sformatf("first pass at trim %0d", trials[0]));
    check(overruns[0] == overrun_expected, $sformatf("first pass overrun %0d, expected %0d",
                                                     overruns[0], overrun_expected));
    if (!overrun_expected)
      check(last_sample_counts > 0, "no forced conversion tripped at the last fine sample");
    @(posedge hold_l);
    #1;
    check(hold_trim == second_trial, $sformatf("second pass at trim %0d, expected %0d", hold_trim,
                                               second_trial));
    $display("forced conversions: first pass overrun %0d, %0d counts of 63, second pass at trim %0d",
             overruns[0], last_sample_counts, hold_trim);
  endtask

  // Resets in the middle of conversions and of a calibration
  task automatic reset_case();
    int result;
    trim_in = 6'd7;
    check_pair(1200.4, 700.3);

    // Reset after the coarse hold, then in the fine phase
    to_frame();
    level_mv = 990.2;
    start = 1'b1;
    #(PERIOD_NS);
    start = 1'b0;
    repeat (20) @(posedge clk);
    check(hold_l === 1'b1, "no hold before the reset in the coarse phase");
    pulse_reset("in the coarse phase");
    check_pair(1301.7, 655.9);
    to_frame();
    start = 1'b1;
    #(PERIOD_NS);
    start = 1'b0;
    repeat (60) @(posedge clk);
    pulse_reset("in the fine phase");
    check_pair(1455.1, 1020.8);

    // Reset in the third pass of a calibration
    level_mv = 964.0;
    calibrate(best, 2);
    repeat (2 * CYCLES + 40) @(posedge clk);
    check(cal_busy === 1'b1 && dither !== 4'd0, "not in a forced conversion before the reset");
    pulse_reset("in a calibration");
    check_trim_in("after a reset in a calibration", 1'b1, 0);
    trim_in = 6'd7;
    check_pair(1333.3, 888.8);

    // Calibrate in full, then reset again
    level_mv = 964.0;
    calibrate(best, 8);
    check_pair(1444.4, 777.7);
    pulse_reset("after a calibration");
    check_trim_in("after a reset that followed a calibration", 1'b1, 0);
    convert(1000.0, 1'b0, result);
    check(trim === trim_in, "trim left trim_in after a conversion");
  endtask

  initial begin
    checks = 0;
    failures = 0;
    holds = 0;
    valid_pulses = 0;
    valid_before = 1'b0;
    late_holds = 0;
    monitor_on = 1'b0;
    start = 1'b0;
    sample_reset = 1'b0;
    cal = 1'b0;
    trim_in = 6'd32;
    level_mv = 1000.0;
    rst_n <= 1'b0;
    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "controller_bench: give +case=NAME");
    best = -1;
    void'($value$plusargs("best_trim=%d", best));
    if ($value$plusargs("trim_in=%d", value))
      trim_in = 6'(value);

    // Release reset before the first frame
    #110;
    check_reset_outputs("after reset at time zero");
    rst_n = 1'b1;

    if (case_name == "conversions")
      conversions_case();
    else if (case_name == "calibration")
      calibration_case();
    else if (case_name == "forced")
      forced_case();
    else if (case_name == "reset")
      reset_case();
    else
      $fatal(1, "controller_bench: unknown case %s", case_name);

    $display("case %s, %0d pairs: checks %0d", case_name, PAIRS, checks);
    $display("case %s, %0d pairs: failures %0d", case_name, PAIRS, failures);
    $finish;
  end

endmodule
