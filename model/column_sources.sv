// Bench sources for the column model
`timescale 1ns / 1fs

module column_sources #(
  parameter real PERIOD_NS = 25.0,
  parameter real FIRST_NS = 200.0
) (
  input  logic [3:0] dither,
  input  real        level_mv,
  output logic       clk,
  output real        coarse_mv,
  output real        fine_mv,
  output real        fine_slope,
  output real        vref_mv,
  output real        pixel_mv
);

  localparam int CYCLES = 96;
  localparam int FIRST_FINE_CYCLE = 32;
  localparam real STAIR_BASE_MV = 530.0;
  localparam real STAIR_STEP_MV = 32.0;
  localparam real VREF_MV = 1000.0;
  localparam real FINE_START_MV = 8.0;
  localparam real FINE_STEP_MV = 0.98;
  localparam real DITHER_MV = 0.0625;
  localparam real RAMP_DELAY_NS = 5.0;

  int cycle;

  // Clock, rising at every multiple of the period
  // The edges are nonblocking so that a comp change at the same instant is
  // seen by the rising-edge sample.
  initial begin
    clk = 1'b0;
    forever begin
      clk <= 1'b1;
      #(PERIOD_NS / 2.0);
      clk <= 1'b0;
      #(PERIOD_NS / 2.0);
    end
  end

  // Staircase and fine ramp, stepped 5 ns after the rising edge
  initial begin
    vref_mv = VREF_MV;
    coarse_mv = STAIR_BASE_MV;
    fine_mv = VREF_MV;
    fine_slope = 0.0;
  end

  always @(posedge clk) begin
    #(RAMP_DELAY_NS);
    if ($realtime >= FIRST_NS + RAMP_DELAY_NS - 1.0e-3) begin
      cycle = $rtoi(($realtime - FIRST_NS - RAMP_DELAY_NS) / PERIOD_NS + 0.5) % CYCLES;
      coarse_mv = STAIR_BASE_MV + STAIR_STEP_MV * (cycle < FIRST_FINE_CYCLE ? cycle : 31);
      if (cycle == 0) begin
        fine_slope = 0.0;
        fine_mv = VREF_MV;
      end else if (cycle == FIRST_FINE_CYCLE) begin
        fine_slope = -FINE_STEP_MV / PERIOD_NS;
        fine_mv = VREF_MV + FINE_START_MV;
      end
    end
  end

  // Pixel with the calibration dither
  assign pixel_mv = level_mv + DITHER_MV * dither;

endmodule
