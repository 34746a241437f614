// Column controller

module column_controller #(
  // Use 64 pairs a pass. With 16, the noise of the comparator and of the hold
  // moves the calibrated boundary by up to 0.3 LSB, with 64 by 0.07 LSB.
  parameter int PAIRS = 64
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       sample_reset,
  input  logic       cal,
  input  logic       comp,
  input  logic [5:0] trim_in,
  output logic       hold_l,
  output logic       valid,
  output logic       cal_busy,
  output logic       cal_error,
  output logic [5:0] trim,
  output logic [3:0] dither,
  output logic [9:0] code,
  output logic [9:0] cds
);

  localparam logic [6:0] LAST_COARSE_CYCLE = 7'd31;
  localparam logic [6:0] FIRST_FINE_CYCLE = 7'd32;
  localparam logic [6:0] LAST_CYCLE = 7'd95;
  localparam logic [6:0] NO_FINE_TRIP = 7'd64;

  // Code offset: 8 codes of fine start, 0.8 of a cycle of sampling and about
  // 1.5 cycles of comparator delay put 0.50 V near code 0.
  localparam logic signed [11:0] CODE_OFFSET = 12'sd40;

  // Calibration sizes
  localparam int PAIR_BITS = $clog2(PAIRS);
  localparam int SUM_BITS = $clog2(PAIRS * 64) + 2;
  localparam logic signed [SUM_BITS-1:0] SPAN_TARGET = SUM_BITS'(32 * PAIRS);
  localparam logic [SUM_BITS-1:0] HALF_LSB_SUM = SUM_BITS'(PAIRS / 2);
  localparam logic [PAIR_BITS-1:0] LAST_PAIR = PAIR_BITS'(PAIRS - 1);
  localparam logic [2:0] LAST_SEARCH_PASS = 3'd5;
  localparam logic [5:0] MID_TRIM = 6'd32;
  localparam logic [5:0] TOP_TRIM = 6'd63;
  localparam logic [4:0] TOP_FORCED_STEP = 5'd30;

  // First forced step
  // A hold at step k predicts the fine count 32 k + 40 - D from the first
  // code D. The step is chosen so that this count lies in 5 .. 36, which
  // puts the first residue near +10 mV and the second near +42 mV. Below
  // about +1 mV the comparator is low when the fine ramp starts and reads
  // F = 0, and above about +19 mV the second conversion does not trip.
  localparam logic [9:0] FIRST_STEP_BIAS = 10'd4;

  logic       busy;
  logic       armed;
  logic [6:0] cycle;
  logic       reset_pass;
  logic [4:0] coarse_step;
  logic       fine_tripped;
  logic [5:0] fine_count;
  logic [6:0] final_count;
  logic [9:0] reset_code;

  logic       last_cycle;
  logic       coarse_phase;
  logic [9:0] next_code;
  logic [9:0] next_cds;

  // Calibration state
  logic                       cal_done;
  logic                       first_conversion;
  logic                       upper;
  logic [2:0]                 pass;
  logic [PAIR_BITS-1:0]       pair;
  logic [4:0]                 forced_step;
  logic [5:0]                 trial;
  logic [5:0]                 decided;
  logic [5:0]                 found;
  logic signed [SUM_BITS-1:0] span_sum;
  logic                       overrun;
  logic [5:0]                 sixth_code;
  logic [SUM_BITS-1:0]        sixth_distance;
  logic                       sixth_overrun;

  logic                       forced;
  logic                       cal_begin;
  logic signed [SUM_BITS-1:0] pass_sum;
  logic                       pass_overrun;
  logic                       span_long;
  logic [SUM_BITS-1:0]        pass_distance;
  logic [5:0]                 pass_bit;
  logic [5:0]                 kept_bits;
  logic                       sixth_closer;
  logic [4:0]                 biased_step;
  logic [4:0]                 first_step;
  logic                       pass_end;
  logic                       cal_finish;

  function automatic logic [9:0] clip_code(input logic signed [11:0] value);
    if (value < 12'sd0)
      return 10'd0;
    else if (value > 12'sd1023)
      return 10'd1023;
    else
      return value[9:0];
  endfunction

  assign last_cycle = busy && (cycle == LAST_CYCLE);
  assign coarse_phase = cycle <= LAST_COARSE_CYCLE;

  // Take the last fine sample from comp itself
  // The edge that ends cycle 95 also stores the code, so its count cannot
  // wait for the trip flag. comp therefore reaches the code, the CDS and the
  // search's registers through the adders at that edge, and a comp edge
  // inside their setup window can split their bits.
  assign final_count = fine_tripped ? {1'b0, fine_count}
                     : (last_cycle && !comp && armed) ? LAST_CYCLE - FIRST_FINE_CYCLE
                     : NO_FINE_TRIP;

  // Combine coarse step and fine count
  assign next_code = clip_code($signed({2'b00, coarse_step, 5'b00000}) + CODE_OFFSET
                               - $signed({5'b00000, final_count}));
  assign next_cds = clip_code($signed({2'b00, reset_code}) - $signed({2'b00, next_code}));

  // Drive the trim DAC and the bench dither
  assign forced = cal_busy && !first_conversion;
  assign trim = cal_busy ? trial : (cal_done ? found : trim_in);
  assign dither = forced ? pair[3:0] : 4'd0;

  // Pick the first forced step from the first code
  assign biased_step = (next_code < FIRST_STEP_BIAS) ? 5'd0 : 5'((next_code - FIRST_STEP_BIAS) >> 5);
  assign first_step = (biased_step > TOP_FORCED_STEP) ? TOP_FORCED_STEP : biased_step;

  // Judge the finished pass
  // The sum adds F(k + 1) and subtracts F(k), so it exceeds 32 PAIRS when the
  // fine span is long, which means the fine pair's gm is too low.
  assign pass_sum = upper ? span_sum + $signed({{(SUM_BITS - 7){1'b0}}, final_count})
                          : span_sum - $signed({{(SUM_BITS - 7){1'b0}}, final_count});
  assign pass_overrun = overrun || (final_count == NO_FINE_TRIP);
  assign span_long = pass_overrun || (pass_sum > SPAN_TARGET);
  assign pass_distance = (pass_sum > SPAN_TARGET) ? SUM_BITS'(pass_sum - SPAN_TARGET)
                                                  : SUM_BITS'(SPAN_TARGET - pass_sum);
  assign pass_bit = MID_TRIM >> pass;
  assign kept_bits = span_long ? trial : decided;
  assign sixth_closer = pass_overrun || (!sixth_overrun && sixth_distance <= pass_distance);

  assign cal_begin = cal && !cal_busy && (!busy || last_cycle);

  // End after the seventh pass, or after the sixth when no code lies above
  assign pass_end = upper && pair == LAST_PAIR;
  assign cal_finish = pass_end && (pass == 3'd6 || (pass == LAST_SEARCH_PASS && span_long && trial == TOP_TRIM));

  // Count cycles and store results on the rising edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy <= 1'b0;
      cycle <= 7'd0;
      reset_pass <= 1'b0;
      valid <= 1'b0;
      code <= 10'd0;
      cds <= 10'd0;
      reset_code <= 10'd0;
    end else begin
      valid <= last_cycle;

      // Store the finished conversion
      if (last_cycle) begin
        code <= next_code;
        if (!cal_busy) begin
          if (reset_pass)
            reset_code <= next_code;
          else
            cds <= next_cds;
        end
      end

      // Start, advance or end a conversion
      if (cal_begin) begin
        busy <= 1'b1;
        cycle <= 7'd0;
        reset_pass <= 1'b0;
      end else if (last_cycle && cal_busy && !cal_finish) begin
        cycle <= 7'd0;
      end else if ((!busy || last_cycle) && start && !cal_busy) begin
        busy <= 1'b1;
        cycle <= 7'd0;
        reset_pass <= sample_reset;
      end else if (last_cycle) begin
        busy <= 1'b0;
        cycle <= 7'd0;
      end else if (busy) begin
        cycle <= cycle + 7'd1;
      end
    end
  end

  // Run the trim search between conversions
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_busy <= 1'b0;
      cal_done <= 1'b0;
      cal_error <= 1'b0;
      first_conversion <= 1'b0;
      upper <= 1'b0;
      pass <= 3'd0;
      pair <= '0;
      forced_step <= 5'd0;
      trial <= MID_TRIM;
      decided <= 6'd0;
      found <= 6'd0;
      span_sum <= '0;
      overrun <= 1'b0;
      sixth_code <= 6'd0;
      sixth_distance <= '0;
      sixth_overrun <= 1'b0;
    end else if (cal_begin) begin
      cal_busy <= 1'b1;
      cal_done <= 1'b0;
      cal_error <= 1'b0;
      first_conversion <= 1'b1;
      upper <= 1'b0;
      pass <= 3'd0;
      pair <= '0;
      trial <= MID_TRIM;
      decided <= 6'd0;
      span_sum <= '0;
      overrun <= 1'b0;
    end else if (cal_busy && last_cycle) begin
      if (first_conversion) begin
        first_conversion <= 1'b0;
        forced_step <= first_step;
      end else if (!upper) begin
        upper <= 1'b1;
        span_sum <= pass_sum;
        overrun <= pass_overrun;
      end else if (pair != LAST_PAIR) begin
        upper <= 1'b0;
        pair <= pair + 1'b1;
        span_sum <= pass_sum;
        overrun <= pass_overrun;
      end else begin
        upper <= 1'b0;
        pair <= '0;
        span_sum <= '0;
        overrun <= 1'b0;
        pass <= pass + 3'd1;

        // Keep or clear the bit under test, then try the next one
        if (pass < LAST_SEARCH_PASS) begin
          decided <= kept_bits;
          trial <= kept_bits | (pass_bit >> 1);
        end else if (pass == LAST_SEARCH_PASS) begin
          decided <= kept_bits;
          sixth_code <= trial;
          sixth_distance <= pass_distance;
          sixth_overrun <= pass_overrun;

          // Measure the code across the crossing from this one. A span still
          // long at the top code by more than half an LSB has run out of trim
          // range, so the column keeps trim_in and flags the error.
          if (span_long && trial == TOP_TRIM) begin
            found <= TOP_TRIM;
            cal_busy <= 1'b0;
            if (pass_overrun || pass_distance > HALF_LSB_SUM)
              cal_error <= 1'b1;
            else
              cal_done <= 1'b1;
          end else begin
            trial <= span_long ? trial + 6'd1 : trial - 6'd1;
          end

        // Keep the code whose sum lies closer to the target. A span still
        // short at code 0 by more than half an LSB has run out of trim range.
        end else begin
          found <= sixth_closer ? sixth_code : trial;
          cal_busy <= 1'b0;
          if (trial == 6'd0 && !span_long && pass_distance > HALF_LSB_SUM)
            cal_error <= 1'b1;
          else
            cal_done <= 1'b1;
        end
      end
    end
  end

  // Sample the comparator on the rising edge
  // The ramps step 5 ns after the edge, so the comparator has 20 ns for each
  // decision and the sampler opens before the staircase moves on.
  // comp is asynchronous to the clock, so each decision is sampled by one
  // flip-flop alone, hold_l for the coarse step and fine_tripped for the fine
  // count. coarse_step and fine_count follow the cycle until their flag is
  // set, because registers that took comp through paths of different delay
  // could split one comp edge between their bits.
  // hold_l doubles as the coarse decision flag, because it rises only with the
  // first trip and falls only after the last fine sample. A forced hold rises
  // on its step whatever comp shows, and can leave comp low when the fine
  // ramp starts, so a forced conversion counts only once comp has been seen
  // high in the fine phase.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hold_l <= 1'b0;
      coarse_step <= 5'd0;
      fine_tripped <= 1'b0;
      fine_count <= 6'd0;
      armed <= 1'b0;
    end else if (busy) begin
      if (coarse_phase) begin
        fine_tripped <= 1'b0;
        armed <= !forced;
        if (!hold_l) begin
          coarse_step <= cycle[4:0];
          if (forced ? cycle[4:0] == forced_step + {4'd0, upper}
                     : (comp || cycle == LAST_COARSE_CYCLE))
            hold_l <= 1'b1;
        end
      end else begin
        if (comp)
          armed <= 1'b1;
        if (!fine_tripped) begin
          fine_count <= 6'(cycle - FIRST_FINE_CYCLE);
          if (!comp && armed)
            fine_tripped <= 1'b1;
        end
        if (cycle == LAST_CYCLE)
          hold_l <= 1'b0;
      end
    end
  end

endmodule
