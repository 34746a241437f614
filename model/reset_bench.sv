// Controller reset test
`timescale 1ns / 1fs

module reset_bench;

  parameter int PAIRS = 16;
  parameter int RESETS = 16;
  parameter int SEED = 20261221;

  localparam real PERIOD_NS = 25.0;
  localparam real FIRST_NS = 200.0;
  localparam int CYCLES = 96;
  localparam real SPAN_NS = CYCLES * PERIOD_NS;
  localparam int OUTPUT_BITS = 34;

  logic       rst_n;
  logic       start;
  logic       sample_reset;
  logic       cal;
  logic       clk;
  logic       clock_on;
  logic       controller_clk;
  logic       model_comp;
  logic       random_comp;
  logic       use_random_comp;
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
    .comp(model_comp), .coarse_mv(coarse_mv)
  );

  assign comp = use_random_comp ? random_comp : model_comp;

  column_controller #(.PAIRS(PAIRS)) controller (
    .clk(controller_clk), .rst_n(rst_n), .start(start), .sample_reset(sample_reset), .cal(cal),
    .comp(comp), .trim_in(trim_in), .hold_l(hold_l), .valid(valid), .cal_busy(cal_busy),
    .cal_error(cal_error), .trim(trim), .dither(dither), .code(code), .cds(cds)
  );

  int          seed;
  int          checks;
  int          failures;
  logic [OUTPUT_BITS-1:0] unknown_seen;

  // Name of an output bit, most significant first as in the concatenation below
  function automatic string bit_name(input int index);
    if (index == 33) return "hold_l";
    if (index == 32) return "valid";
    if (index == 31) return "cal_busy";
    if (index == 30) return "cal_error";
    if (index >= 24) return $sformatf("trim[%0d]", index - 24);
    if (index >= 20) return $sformatf("dither[%0d]", index - 20);
    if (index >= 10) return $sformatf("code[%0d]", index - 10);
    return $sformatf("cds[%0d]", index);
  endfunction

  // Count output bits that are ever X or Z at a check
  task automatic check_known(input string when);
    logic [OUTPUT_BITS-1:0] outputs;
    string unknown;
    outputs = {hold_l, valid, cal_busy, cal_error, trim, dither, code, cds};
    unknown = "";
    checks++;
    for (int i = OUTPUT_BITS - 1; i >= 0; i--)
      if ($isunknown(outputs[i])) begin
        unknown = {unknown, " ", bit_name(i)};
        unknown_seen[i] = 1'b1;
      end
    if (unknown != "") begin
      failures++;
      $display("FAIL unknown outputs %s:%s", when, unknown);
    end
  endtask

  // Random draws from the fixed seed
  function automatic int draw(input int count);
    int value;
    value = $random(seed);
    return (value & 32'h7fffffff) % count;
  endfunction

  // Gate the controller's clock until after the checks at time zero
  // The fixture's clock rises at time zero. The gate opens while it is low.
  initial begin
    clock_on = 1'b0;
    #(FIRST_NS - PERIOD_NS * 4.0 + PERIOD_NS * 0.75);
    clock_on = 1'b1;
  end

  assign controller_clk = clk & clock_on;

  // Random comparator, changing 3 ns after each edge
  always @(posedge clk) begin
    #3;
    random_comp = draw(2);
  end

  // Random trim_in, now and then
  always @(negedge clk) begin
    if (draw(200) == 0)
      trim_in = 6'(draw(64));
  end

  // Wait for the edge that starts the next frame, less half a period
  task automatic to_frame();
    int  frame;
    real at_ns;
    frame = $rtoi(($realtime - FIRST_NS + PERIOD_NS / 2.0) / SPAN_NS) + 1;
    if ($realtime < FIRST_NS - PERIOD_NS / 2.0)
      frame = 0;
    at_ns = FIRST_NS + frame * SPAN_NS - PERIOD_NS / 2.0;
    #(at_ns - $realtime);
  endtask

  // Pulse start or cal for one edge
  task automatic request(input bit calibrate, input bit is_reset);
    to_frame();
    if (calibrate)
      cal = 1'b1;
    else begin
      start = 1'b1;
      sample_reset = is_reset;
    end
    #(PERIOD_NS);
    cal = 1'b0;
    start = 1'b0;
    sample_reset = 1'b0;
  endtask

  // Random activity for a number of frames
  // Each frame converts, calibrates or idles, with the comparator from the
  // model or at random, and stray start and cal pulses in between.
  task automatic activity(input int frames);
    for (int frame = 0; frame < frames; frame++) begin
      use_random_comp = draw(5) == 0;
      level_mv = 400.0 + draw(12000) / 10.0;
      case (draw(6))
        0, 1, 2: request(1'b0, draw(2));
        3: begin
          level_mv = 955.0 + draw(200) / 10.0;
          request(1'b1, 1'b0);
        end
        4: begin
          to_frame();
          repeat (draw(CYCLES)) @(posedge clk);
          #2;
          if (draw(2))
            start = 1'b1;
          else
            cal = 1'b1;
          #(PERIOD_NS);
          start = 1'b0;
          cal = 1'b0;
        end
        default: to_frame();
      endcase
    end
  endtask

  // Assert reset between edges, hold it, release it, and check the outputs
  task automatic pulse_reset(input string where);
    int held;
    #(1.0 + draw(23));
    rst_n = 1'b0;
    #0.5;
    check_known($sformatf("as reset is asserted %s", where));
    held = draw(4);
    if (held == 0) begin
      #3;
      check_known($sformatf("during a 3 ns reset %s", where));
    end else begin
      repeat (held) begin
        @(posedge clk);
        #1;
        check_known($sformatf("while reset is held %s", where));
      end
    end
    rst_n = 1'b1;
    #0.5;
    check_known($sformatf("as reset is released %s", where));
    repeat (2) begin
      @(posedge clk);
      #1;
      check_known($sformatf("after reset %s", where));
    end
  endtask

  // Reset points
  // Each follows random activity, and lands at a random time in a normal
  // conversion, in a calibration, at the end of either, or between them.
  task automatic reset_point(input int index);
    int    kind;
    int    count;
    string where;
    activity(1 + draw(8));
    kind = index % 6;
    case (kind)
      0: begin
        use_random_comp = draw(2);
        request(1'b0, draw(2));
        count = draw(CYCLES);
        repeat (count) @(posedge clk);
        where = $sformatf("%0d cycles into a conversion", count);
      end
      1: begin
        request(1'b0, 1'b1);
        for (int i = 0; i < 2 * CYCLES && valid !== 1'b1; i++)
          @(posedge clk);
        where = "as a conversion ends";
      end
      2: begin
        use_random_comp = 1'b0;
        level_mv = 964.0;
        request(1'b1, 1'b0);
        count = draw(1 + 14 * PAIRS);
        for (int i = 0; i < count && cal_busy === 1'b1; i++)
          @(posedge valid);
        repeat (draw(CYCLES)) @(posedge clk);
        where = $sformatf("after %0d conversions of a calibration", count);
      end
      3: begin
        use_random_comp = 1'b0;
        level_mv = 964.0;
        request(1'b1, 1'b0);
        for (int i = 0; i < 2 * 14 * PAIRS * CYCLES && cal_busy === 1'b1; i++)
          @(posedge clk);
        where = "as a calibration ends";
      end
      4: begin
        use_random_comp = 1'b1;
        request(1'b1, 1'b0);
        count = draw(14 * PAIRS * CYCLES);
        repeat (count) @(posedge clk);
        where = $sformatf("%0d cycles into a calibration on a random comparator", count);
      end
      default: begin
        to_frame();
        where = "between conversions";
      end
    endcase
    $display("reset %0d %s, cal_busy %b, trim %0d", index, where, cal_busy, trim);
    pulse_reset(where);
  endtask

  initial begin
    seed = SEED;
    checks = 0;
    failures = 0;
    unknown_seen = '0;
    start = 1'b0;
    sample_reset = 1'b0;
    cal = 1'b0;
    trim_in = 6'd21;
    level_mv = 1000.0;
    use_random_comp = 1'b0;
    random_comp = 1'b0;

    // Reset at time zero, before any clock edge
    rst_n <= 1'b0;
    #1;
    check_known("at time zero, before any clock");
    #(FIRST_NS - PERIOD_NS * 6.0);
    check_known("before the first clock edge");
    rst_n = 1'b1;
    repeat (2) begin
      @(posedge controller_clk);
      #1;
      check_known("after the first reset");
    end

    for (int index = 1; index <= RESETS; index++)
      reset_point(index);

    $display("reset test: %0d resets, %0d checks", RESETS + 1, checks);
    $display("reset test: unknown output bits %0d", $countones(unknown_seen));
    $display("reset test: failures %0d", failures);
    $finish;
  end

endmodule
