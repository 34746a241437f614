// Column real-number model
`timescale 1ns / 1fs

module column_model (
  input  logic       hold_l,
  input  logic [5:0] trim,
  input  real        coarse_mv,
  input  real        fine_mv,
  input  real        fine_slope,
  input  real        vref_mv,
  input  real        pixel_mv,
  output logic       comp
);

  localparam int STEPS = 32;
  localparam int TRIM_CODES = 64;
  localparam real STAIR_BASE_MV = 530.0;
  localparam real STAIR_STEP_MV = 32.0;
  localparam real DECISION_NS = 12.5;  // reference time of the decision law, as characterised

  // Parameters from the characterisation
  string corner;
  int    seed;
  real   offset_mv;
  real   decision_mv;
  real   fine_delay_ns;
  real   noise_uv;
  real   ktc_uv;
  real   pedestal_mv [STEPS];
  real   coarse_gain [STEPS];
  real   residue_mv [];
  real   fine_table [];

  // Sampler and comparator state
  bit    holding;
  int    held_step;
  real   held_mv;
  real   decision_noise_mv;
  real   fine_since_ns;
  real   trip_noise_mv;
  int    token;
  logic [32:0] pending;
  bit    noise_on;

  // Uniform draw in (0, 1)
  function automatic real uniform();
    int draw;
    draw = $random(seed);
    return ((draw & 32'h7fffffff) + 0.5) / 2147483648.0;
  endfunction

  // Gaussian draw with the given sigma
  function automatic real gaussian(input real sigma);
    real radius;
    real angle;
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * 3.141592653589793 * uniform();
    return noise_on ? sigma * radius * $cos(angle) : 0.0;
  endfunction

  // Fine input below VREF at the static trip, interpolated in the residue
  function automatic real trip_below_vref(input real residue, input int code);
    int points;
    int segment;
    real lower;
    real upper;
    points = residue_mv.size();
    segment = 0;
    while (segment < points - 2 && residue >= residue_mv[segment + 1])
      segment++;
    lower = fine_table[code * points + segment];
    upper = fine_table[code * points + segment + 1];
    return lower + (upper - lower) * (residue - residue_mv[segment])
                   / (residue_mv[segment + 1] - residue_mv[segment]);
  endfunction

  // Move comp at a later time unless a newer decision replaces it
  // Each change is tagged with its decision's token and lands 1 fs early, so
  // that a change due exactly at a clock edge is seen by that edge's sample.
  task automatic schedule(input logic value, input real delay_ns);
    pending <= #(delay_ns > 1.0e-6 ? delay_ns - 1.0e-6 : 0.0) {value, token};
  endtask

  always @(pending) begin
    if (pending[31:0] == token)
      comp = pending[32];
  end

  // Decide on the tracked level
  task automatic decide_tracked();
    real overdrive;
    token++;
    overdrive = coarse_mv - pixel_mv - offset_mv + decision_noise_mv;
    if (overdrive <= 0.0)
      comp = 1'b0;
    else if (!comp)
      schedule(1'b1, DECISION_NS * decision_mv / overdrive);
  endtask

  // Decide on the held level against the fine ramp
  // comp rises by the coarse decision law when the fine input lies above
  // its trip, and falls fine_delay_ns after the ramp reaches the trip. The
  // fine table holds the coarse pair's gain at its own level, so the residue
  // is scaled by the pair's gain at the held step against that level. A
  // comparator that is low when the ramp starts may not rise before the
  // first fine sample, which is what limits the lowest usable residue.
  task automatic decide_held();
    real trip_mv;
    real above_mv;
    real reach_ns;
    real rise_ns;
    token++;
    trip_mv = vref_mv - trip_below_vref(coarse_gain[held_step] * (held_mv - pixel_mv) + trip_noise_mv,
                                        trim);
    above_mv = fine_mv + fine_slope * ($realtime - fine_since_ns) - trip_mv;
    if (above_mv <= 0.0)
      reach_ns = 0.0;
    else if (fine_slope < 0.0)
      reach_ns = above_mv / -fine_slope;
    else
      reach_ns = -1.0;

    if (comp) begin
      if (reach_ns >= 0.0)
        schedule(1'b0, reach_ns + fine_delay_ns);
    end else if (above_mv > 0.0) begin
      rise_ns = DECISION_NS * decision_mv / above_mv;
      if (reach_ns < 0.0 || rise_ns < reach_ns + fine_delay_ns) begin
        schedule(1'b1, rise_ns);
        if (reach_ns >= 0.0)
          schedule(1'b0, reach_ns + fine_delay_ns);
      end
    end
  endtask

  // Sampler: track, then hold with pedestal and kT/C noise
  always @(posedge hold_l) begin
    held_step = $rtoi((coarse_mv - STAIR_BASE_MV) / STAIR_STEP_MV + 0.5);
    if (held_step < 0 || held_step >= STEPS)
      $fatal(1, "column_model: hold at %.3f mV lies off the staircase", coarse_mv);
    held_mv = coarse_mv + pedestal_mv[held_step] + gaussian(ktc_uv / 1000.0);
    trip_noise_mv = gaussian(noise_uv / 1000.0);
    holding = 1'b1;
    decide_held();
  end

  always @(negedge hold_l) begin
    holding = 1'b0;
    decide_tracked();
  end

  // Comparator: a new decision on every step of an input
  always @(coarse_mv) begin
    decision_noise_mv = gaussian(noise_uv / 1000.0);
    if (!holding)
      decide_tracked();
  end

  always @(pixel_mv) begin
    if (holding)
      decide_held();
    else
      decide_tracked();
  end

  always @(fine_mv or fine_slope) begin
    fine_since_ns = $realtime;
    if (holding)
      decide_held();
  end

  always @(trim) begin
    if (holding)
      decide_held();
  end

  // Read the parameter file
  `include "column_parameters.svh"

  initial begin
    string path;
    int    plus_seed;
    int    plus_noise;
    comp = 1'b0;
    holding = 1'b0;
    token = 0;
    decision_noise_mv = 0.0;
    trip_noise_mv = 0.0;
    fine_since_ns = 0.0;
    if (!$value$plusargs("parameters=%s", path))
      $fatal(1, "column_model: no parameter file, give +parameters=PATH");
    read_parameters(path);
    if ($value$plusargs("seed=%d", plus_seed))
      seed = plus_seed;
    noise_on = 1'b1;
    if ($value$plusargs("noise=%d", plus_noise))
      noise_on = plus_noise != 0;
    $display("column_model: corner %s, seed %0d, noise %s, offset %.3f mV, %0d residue points",
             corner, seed, noise_on ? "on" : "off", offset_mv, residue_mv.size());
  end

endmodule
