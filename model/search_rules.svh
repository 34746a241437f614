// Trim search rules rebuilt from the port figures
// Included inside a bench module that sets PAIRS and TARGET and declares
// lower_step, after the search state below is reset by search_start.

  int pass;
  int pair;
  int span_sum;
  bit overrun;
  int expected_trial;
  int decided;
  int sixth_code;
  int sixth_distance;
  bit sixth_overrun;
  int expected_found;
  bit expected_error;

  // Start the rebuilt search at the mid code
  task automatic search_start();
    pass = 0;
    pair = 0;
    span_sum = 0;
    overrun = 1'b0;
    expected_trial = 32;
    decided = 0;
    expected_found = -1;
    expected_error = 1'b0;
  endtask

  // Judge a finished pass as the controller must
  task automatic judge_pass();
    bit long_span;
    int distance;
    long_span = overrun || span_sum > TARGET;
    distance = span_sum > TARGET ? span_sum - TARGET : TARGET - span_sum;
    $display("pass %0d: trim %0d, step %0d, sum %0d, target %0d, overrun %0d, span %s", pass,
             expected_trial, lower_step, span_sum, TARGET, overrun, long_span ? "long" : "short");
    if (pass < 5) begin
      if (long_span)
        decided = expected_trial;
      expected_trial = decided | ((32 >> pass) >> 1);
    end else if (pass == 5) begin
      if (long_span)
        decided = expected_trial;
      sixth_code = expected_trial;
      sixth_distance = distance;
      sixth_overrun = overrun;
      if (long_span && expected_trial == 63) begin
        expected_found = 63;
        expected_error = overrun || distance > PAIRS / 2;
      end else
        expected_trial = long_span ? expected_trial + 1 : expected_trial - 1;
    end else begin
      if (overrun || (!sixth_overrun && sixth_distance <= distance))
        expected_found = sixth_code;
      else
        expected_found = expected_trial;
      expected_error = expected_trial == 0 && !long_span && distance > PAIRS / 2;
    end
    pass++;
    pair = 0;
    span_sum = 0;
    overrun = 1'b0;
  endtask
