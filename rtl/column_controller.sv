// Column controller, conversion logic

module column_controller (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       sample_reset,
  input  logic       comp,
  input  logic [5:0] trim_in,
  output logic       hold_l,
  output logic       valid,
  output logic [5:0] trim,
  output logic [9:0] code,
  output logic [9:0] cds
);

  localparam logic [6:0] LAST_COARSE_CYCLE = 7'd31;
  localparam logic [6:0] FIRST_FINE_CYCLE = 7'd32;
  localparam logic [6:0] LAST_CYCLE = 7'd95;
  localparam logic [6:0] NO_FINE_TRIP = 7'd64;

  // Code offset: 8 codes of fine start, half a cycle of sampling and about
  // 1.5 cycles of comparator delay put 0.50 V near code 0.
  localparam logic signed [11:0] CODE_OFFSET = 12'sd40;

  logic       busy;
  logic [6:0] cycle;
  logic       reset_pass;
  logic [4:0] coarse_step;
  logic [6:0] fine_count;
  logic [9:0] reset_code;

  logic       last_cycle;
  logic       coarse_phase;
  logic [9:0] next_code;
  logic [9:0] next_cds;

  function automatic logic [9:0] clip_code(input logic signed [11:0] value);
    if (value < 12'sd0)
      return 10'd0;
    else if (value > 12'sd1023)
      return 10'd1023;
    else
      return value[9:0];
  endfunction

  assign trim = trim_in;
  assign last_cycle = busy && (cycle == LAST_CYCLE);
  assign coarse_phase = cycle <= LAST_COARSE_CYCLE;

  // Combine coarse step and fine count
  assign next_code = clip_code($signed({2'b00, coarse_step, 5'b00000}) + CODE_OFFSET
                               - $signed({5'b00000, fine_count}));
  assign next_cds = clip_code($signed({2'b00, reset_code}) - $signed({2'b00, next_code}));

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
        if (reset_pass)
          reset_code <= next_code;
        else
          cds <= next_cds;
      end

      // Start, advance or end a conversion
      if ((!busy || last_cycle) && start) begin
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

  // Sample the comparator on the falling edge
  // hold_l doubles as the coarse decision flag, because it rises only with the
  // first trip and falls only after the last fine sample.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hold_l <= 1'b0;
      coarse_step <= 5'd0;
      fine_count <= NO_FINE_TRIP;
    end else if (busy) begin
      if (coarse_phase) begin
        fine_count <= NO_FINE_TRIP;
        if (!hold_l && (comp || cycle == LAST_COARSE_CYCLE)) begin
          coarse_step <= cycle[4:0];
          hold_l <= 1'b1;
        end
      end else begin
        if (fine_count == NO_FINE_TRIP && !comp)
          fine_count <= cycle - FIRST_FINE_CYCLE;
        if (cycle == LAST_CYCLE)
          hold_l <= 1'b0;
      end
    end
  end

endmodule
