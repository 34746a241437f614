# alyssum-ramp

alyssum-ramp is a 10-bit two-step single-slope column ADC for CMOS image-sensor readout on
IHP SG13G2. Each column converts the pixel's reset level and its signal level, each in 96
cycles of a 40 MHz clock, and subtracts the two codes (digital CDS). A 5-bit coarse staircase
of 32 mV steps is held on a 200 fF capacitor at the first step above the pixel, and a 6-bit
fine ramp of 0.98 mV a cycle then resolves the residue. The comparator has four inputs: the
pixel and the held coarse level drive one PMOS pair, the fine ramp and VREF drive a second
pair, and the two pairs sum their currents into one mirror load. No holding capacitor sits in
series with the fine ramp, so the fine slope is not divided down. A 6-bit current DAC trims
the fine pair's tail over 0.75 to 1.25 of nominal, so that 32 fine codes can be made to span
exactly one coarse step. The controller finds that code at start-up with a binary search over
forced pairs of conversions at the bottom and top of one coarse step. Full scale is 1.0 V,
from 0.50 to 1.50 V at the pixel.

The analog blocks are thick-oxide (sg13_hv) devices on VDDA, 3.0 to 3.6 V. The controller
is logic on VDDL, 1.08 to 1.32 V. The junction range is -40 to 85 C.

```
 pix (2 kOhm) ------------------------------+
 ramp_coarse (1 kOhm) -- sampler --+ hold    |
                          200 fF   |         v
 ramp_fine (1 kOhm) -------------->  four-input comparator -- CS stage -- down-shifter -- comp
 vref ----------------------------->    coarse pair + fine pair                          |
 iref --> bias (5-bit trim) -------> tails      ^                                        v
 trim[5:0] --> trim DAC ---------------> fine tail                          controller (VDDL)
 hold_l --> sampler (stacked up-shifter) <----------------------- hold_l, code, cds, valid
```

## Results

The figures below come from one run of `.ci/run` (which runs `make test`, and with it
`signoff run` on `signoff/comparator.toml`, `signoff/trim_dac.toml` and
`signoff/column.toml`) on a clean clone of commit `0ec8c10`, on 2026-12-21, with an empty home
folder. The column's benches simulate the comparator from its extracted layout, the trim DAC
from its merged extraction (see Layout), and the other blocks from their schematics
(hand-written SPICE of kit devices, with junction areas and the estimated loads of the routes
between blocks). "Extracted" below marks a figure that comes from the drawn comparator and trim
DAC in this way, and signoff reports such a figure as "on the schematic" because some blocks
are not drawn. The trim DAC's and the comparator's own rows are on their extracted layouts
alone. Every transistor bench that the specification judges after calibration (column, seam,
boundary) first characterises the column's own devices at its corner and seed, runs the trim
search on the model, and then converts on transistors at the code found. The worst value over
the corners (tt, slow_cold, fast_hot) is given unless a row names one corner, and the boundary
rows cover the five seeds of the mismatch set at each corner. "Own" rows are the project's own
limits, not the specification's.

| Row | Limit | Result | Where | View | Status |
|---|---|---|---|---|---|
| Digital-CDS code error, typical (`conversion_typical`) | 4 LSB | 0.375 LSB | tt | extracted | met, at the calibrated code |
| Digital-CDS code error, every corner (`conversion`) | 8 LSB | 0.875 LSB | fast_hot | extracted | met |
| Midscale against the 5% to 95% line, typical | 1.5 LSB | 0.125 LSB | tt | extracted | met |
| Midscale, every corner | 3 LSB | 0.125 LSB | tt | extracted | met |
| Boundary step error after calibration (`boundary_error`) | 0.5 LSB | 0.436 LSB | fast_hot, seed 2 | extracted | met at every corner and seed |
| Boundary step error before trim (`boundary_untrimmed`, reported) | 0.5 LSB, stretch | 0.586 LSB | tt, seed 2 | extracted | reported, gates nothing |
| Model against transistors (`model_agreement`) | 0.25 LSB | 0.197 LSB | fast_hot, seed 1 | model and extracted | met at the calibrated and the mid code (see Model) |
| Comparator input noise, 1 kHz to 1 GHz | 250 uV rms | 121.6 uV rms | slow_cold, 85 C | extracted | met (an estimate from .noise) |
| Comparator noise, stretch | 150 uV rms | 121.6 uV rms | slow_cold, 85 C | extracted | met |
| Comparator delay at the fine slope | 60 ns | 43.9 ns | fast_hot, 85 C | extracted | met |
| Analog column power, typical | 270 uW | 266.5 uW | tt, at the calibrated code | extracted | met |
| DNL over all codes after calibration (`dnl`) | 0.8 LSB | 0.281 LSB | fast_hot (0.219 tt, 0.188 slow_cold) | model, from the extracted column's characterisation | met, no missing code |
| Controller bench failures (`controller_bench`) | 0 | 0 of 10,247 checks | Icarus, no corner | controller RTL and model | met |
| Controller output bits unknown after reset (`controller_reset`) | 0 | 0 | Icarus, no corner | controller RTL | met |
| Routed controller's worst setup slack, 5% derate (`flow_setup`) | 0 ns at least | 0.492 ns | slow (2.296 ns at fast) | routed layout, extracted | met |
| Routed controller's worst hold slack, 5% derate (`flow_hold`) | 0 ns at least | 0.112 ns | fast (0.367 ns at slow) | routed layout, extracted | met |
| Controller routing violations (`flow_routing`) | 0 | 0 | | routed layout | met |
| Gate-oxide voltage of any sg13_hv device (own) | 3.3 V | 2.61 V | fast_hot | extracted | met |
| Code step across the step 14 decision (own) | 1 LSB | 1 LSB | every corner | extracted | met |
| Code reversals across the step 14 decision (own) | 0 | 0 | every corner | extracted | met |
| Sampler pedestal at the comparator trip (own) | 2 mV | 0.578 mV | tt | extracted | met |
| Sampler pedestal change over the range (own) | 0.1% | 0.055% | tt | extracted | met |
| Sampler pedestal change over one step (own) | 0.03 LSB | 0.040 LSB | fast_hot | extracted | missed, at steps 14/15 and 30/31, four recorded attempts |
| Held level's drift over the fine phase (own) | 0.05 LSB | 0.029 LSB | fast_hot | extracted | met |
| Sampler on resistance (own) | 10 kOhm | 7.75 kOhm | slow_cold | extracted | met |
| Sampler gate-oxide voltage (own) | 2.5 V | 2.46 V | fast_hot | extracted | met |
| Fine range left by a late coarse decision (own) | 12 mV at least | 14.10 mV | fast_hot | extracted | met |
| Fine tail at trim code 0 over nominal (own) | 0.75 at most | 0.747 | slow_cold | extracted | met |
| Fine tail at trim code 63 over nominal (own) | 1.25 at least | 1.252 | slow_cold | extracted | met |
| Non-monotonic trim codes (own) | 0 | 0 | every corner | extracted | met |
| Coarse pair's gm over 0.5 to 1.5 V (own, `comparator_gm`) | 0.3% | 1.48% | fast_hot | extracted comparator alone | missed, three recorded attempts |
| Trim DAC tail steps that do not rise (own, `trim_monotonic` of the drawn DAC) | 0 | 0 | every corner and seed | extracted trim DAC alone | met |
| DRC and LVS of the comparator and the trim DAC | clean, matched | clean, matched | | layout | met |

The commits after that run change the documents, move code that the model's testbenches
shared into two include files (`model/controlled_column.svh`, `model/search_rules.svh`), and
read a characterisation's static trips and fine table through one procedure. `make test-model`,
`make test-measure` and the controller bench were run on them and gave the same results, and
the linearity and convert benches at tt gave the same figures (dnl 0.2193 LSB, CDS 500 at
trim code 34).

All four planted faults were caught: the first circuit fault by `trim_monotonic` in the column,
the second (`rail_boost_cascode_off`, which moves the model's held-level table) by `dnl`, the
layout fault by LVS in the trim DAC's configuration, and the logic fault by `controller_bench`.
The datasheet, `doc/datasheet.md`, gives the same figures as a user guide with its curves.

Per seed, the boundary bench gave the following (worst of steps 14, 1 and 29, in LSB, with
the trim code found and the comparator's offset at its static trip):

| Corner | Seed 1 | Seed 2 | Seed 3 | Seed 4 | Seed 5 |
|---|---|---|---|---|---|
| tt, after calibration | 0.31 (35) | 0.40 (36) | 0.21 (34) | 0.24 (33) | 0.26 (35) |
| tt, at the mid code | 0.50 | 0.59 | 0.35 | 0.19 | 0.50 |
| tt, offset in mV | -2.15 | +10.65 | +6.15 | -0.05 | -0.95 |
| slow_cold, after calibration | 0.40 (35) | 0.32 (35) | 0.29 (34) | 0.32 (33) | 0.16 (34) |
| slow_cold, at the mid code | 0.45 | 0.53 | 0.31 | 0.12 | 0.47 |
| slow_cold, offset in mV | -1.75 | +10.85 | +6.45 | +0.45 | -0.65 |
| fast_hot, after calibration | 0.15 (34) | 0.44 (36) | 0.16 (33) | 0.26 (33) | 0.10 (34) |
| fast_hot, at the mid code | 0.48 | 0.51 | 0.34 | 0.17 | 0.44 |
| fast_hot, offset in mV | -2.35 | +10.75 | +5.85 | -0.35 | -1.05 |

Seed 2's comparator offset, near +10.7 mV, lies close to the edge of the range that the
calibration level serves, and it gives the worst calibrated figure. The model agreed with the
transistors within 0.15 to 0.20 LSB at every corner and seed on the calibrated holds, which it
was not fitted on (`calibrated_agreement_lsb`), and within 0.08 to 0.18 LSB on the fitted holds
at the mid code (`fit_agreement_lsb`); `model_agreement` is the larger of the two. Every code
found lies at least 27 codes from either end of the trim range. Step 1 is the worst step in 14
of the 15 runs (step 29 in the other), because the coarse pair runs near triode at the bottom
of the range (see `doc/design_review.rst`, S1 and T1 to T7).

The sampler's step pedestal misses at steps 14/15 and 30/31 (0.032 to 0.040 LSB against 0.03),
and the drawn comparator's gm changes by 0.8 to 1.5% over the range against 0.3%. Rows that are
not met, and items that are not yet fixed, are listed with their reasons in `signoff/pending`,
which every CI run prints. The model's own tests (`make test-model`) list two misses at a
comparator offset of -12 mV in `tests/model/misses.txt`.

## Getting started

The project needs these tools on the PATH: ngspice 45 with its XSPICE code models and the
`vlnggen` script, Verilator, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with
OpenROAD-flow-scripts (its flow folder in `FLOW_HOME`), tclsh 8.6 with tcllib, GNU make, and
`signoff`, the sign-off command that judges every bench against the
specification's limits and runs DRC, LVS and extraction on the drawn blocks. Only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the pending list. The IHP SG13G2 kit must be in `$PDK_ROOT/ihp-sg13g2`. `make datasheet-plots`,
outside CI, also needs gnuplot.

Convert a pixel level on the transistor column at the typical corner and print its codes:

```
make convert PIXEL=0.8
```

It characterises the column, runs the trim search on the model, and then converts a reset
level of 1.470 V and the signal level `PIXEL` (0.970 V if you leave it out) at the code found,
with the controller co-simulated in ngspice. It prints the two codes, the CDS code, the
trim code and the search's out-of-range flag. A run on commit `5529484` printed:

```
convert tt signal=0.8: reset_code=970, signal_code=300, cds_code=670, trim_code=34, cal_error=0
```

The ideal CDS code is 670, because one code is 1.00 mV at the input. `CORNER=slow_cold` or
`CORNER=fast_hot` converts at another corner.

Run all the tests (the measurement code's own tests and the whole sign-off at every corner):

```
make test
```

`.ci/run` installs the packages it needs and calls `make test`. The clean-clone run of the
results above took 1054 s of wall time and 73.6 core-minutes of CPU (user and system, from
`/usr/bin/time` around `.ci/run`, children included) on an 8-core machine with an empty home
folder, while one other ngspice run (the co-simulated calibration below) used one core. That is
inside the project's aim of about 150 core-minutes, and on a machine with 2 cores it would take
about 40 minutes. The benches added with the linearity, controller and flow rows cost, measured
alone: the linearity bench 3.5 to 3.9 core-minutes a corner (and as much again under its planted
fault), the flow 3.1 core-minutes, and the controller bench about 5 s. The boundary bench's 15
runs cost about 1 core-minute each.

In the boundary bench the characterisation's fine table, a dc sweep of 320 points with a servo
on out1, costs about as much as the forced conversions: Newton fails at most points and gmin
stepping finishes them (tried on 2026-12-21: a looser reltol, more iterations and a lower servo
gain did not remove that).

The measurement and model tests, the build, the drawn blocks' configurations (DRC, LVS,
extraction and their own benches, about 7 core-minutes) and the planted faults take the rest.

The longer sweeps are make targets outside CI, and each writes its results, misses too, to
`doc/`. `make crossed-corners` runs each block's shortest bench at the crossed corners of
`sweeps/crossed.toml` (`doc/crossed_corners.md`). Its run on commit `34d69f4` (the design of the
results above, with the pulsed rail boost) found noise (93.9 to 128.9 uV), delay (26.2 to
39.1 ns), the trim range and monotonic tail, the decision margin (14.5 to 17.9 mV), the sampler's
pedestal (at most 0.83 mV), its change (at most 0.071%) and its drift (at most 0.038 LSB) inside
their rows at all eight crossings. The sampler's step pedestal reads 0.035 to 0.316 LSB against
0.03, worst where devices and passives are skewed apart, and its gate oxide reaches 2.59 and
2.70 V at 3.6 V and -40 C against 2.5 V. The convert bench converted a CDS of 500 or 501 for an
ideal 500 at four crossings and stopped in its characterisation at the other four, because the
operating point for .noise settled off the servo's target. These are listed in `signoff/pending`.

`make boundary-seeds` runs the boundary bench over 30 seeds at each corner and writes one record
a corner (`doc/boundary_seeds_tt.md`, `doc/boundary_seeds_slow_cold.md`,
`doc/boundary_seeds_fast_hot.md`). The tt and fast_hot records come from commit `34d69f4` and the
slow_cold record from commit `05925b1`, both the design of the results above.

| Corner | Seeds with a figure | boundary_error met | Calibrated range (LSB) | model_agreement (LSB) | No figure |
|---|---|---|---|---|---|
| tt | 29 | 25 | 0.16 to 2.96 | 0.14 to 0.18 | seed 16 |
| slow_cold | 23 | 20 | 0.16 to 0.87 | 0.13 to 0.20 | seeds 7, 10, 12, 16, 18, 22, 24 |
| fast_hot | 29 | 26 | 0.10 to 4.36 | 0.18 to 0.21 | seed 16 |

Every miss is a comparator whose offset lies near or beyond the -10 to +9 mV that one calibration
level serves (from -12.7 to +13.4 mV over these records), so that a forced residue leaves the
fine range. Seed 16 at tt and fast_hot stopped because its mid-code holds' residue fell just
below the fine table's grid, and the seven slow_cold seeds stopped where the operating point for
.noise settled off the servo's target.
`make cosim-calibration` calibrates the transistor column at tt from a cold start with the
controller co-simulated through Verilator (`doc/cosim_calibration.md`). Its run on commit
`2f6d04d` reached trim code 35, against 34 from the model's searches on the same column's
characterisation, with 16 pairs and no noise and with 64 pairs and noise. Every pass tried the
same codes and was judged alike, and the pass sums on transistors and on the model differed by
at most one count (1/16 LSB). The last two passes tied on transistors, one count either side of
the target, and a tie keeps the sixth pass's code. The transistor run took 36 minutes of CPU.

`make datasheet-plots` runs the benches behind the datasheet's curves and draws them into `doc/`
with gnuplot (`scripts/datasheet_plots.tcl`).

`make noise-budget` repeats the search on the model over 40 seeds and prints its spread.

## How it works

### Conversion

The bench staircase steps to V(k) = 0.53 V + k x 32 mV 5 ns after the rising clock edge
that starts cycle k, and retraces from step 31 to step 0 5 ns after the edge that starts a
conversion. The sampler tracks it, and the controller samples the comparator on every rising
edge. At the first edge that shows the tracked level above the pixel, 20 ns after the step,
the controller latches k and raises hold_l. The sampler opens about 1 ns later, before the
staircase moves on, so V(k) stays on the hold capacitor. A decision that comes one step late
holds and latches k + 1, and the overlap of the fine range absorbs it. In the fine phase the
fine ramp starts at VREF + 8 mV, 5 ns after the edge that starts cycle 32, and falls 0.98 mV a
cycle. The controller latches the fine count F at the first edge that shows the comparator
tripped. The last fine sample falls on the edge that also stores the code and starts the next
conversion, so the controller takes that sample from comp directly. The code is

    D = 32 k - F + 40, clipped to 0 .. 1023

and the CDS output is D(reset) - D(signal). The constant puts 0.50 V near code 0.

### Blocks

| Block | File | Function |
|---|---|---|
| comparator | `analog/comparator.spice`, `layout/comparator.tcl` | two sg13_hv_pmos pairs, each in its own n-well tied to its common source, into one sg13_hv_nmos mirror, with a 100 kOhm rhigh bridge from out1 to the mirror; drawn |
| cs_stage | `analog/cs_stage.spice` | sg13_hv_nmos common source with a cascode on VDDL, a 10 uA PMOS load with its own cascode on VDDL, and a PMOS clamp that holds out2 near 2 V |
| trim_dac | `analog/trim_dac.spice`, `layout/trim_dac.tcl` | 63 unit sinks in binary groups, switched in their source legs by VDDL logic, folded into the fine tail over a 15 uA fixed part; drawn |
| sampler | `analog/sampler.spice` | transmission gate with half-size dummies, 200 fF cap_cmim, level shifter with cascodes on vmid from VDDL to a local 2.25 V drive rail from a PMOS source follower |
| bias | `analog/bias.spice` | mirrors from the 5 uA bench reference, 5-bit trim, coarse tail, mid-rail bias vmid |
| down_shifter | `analog/down_shifter.spice` | sg13_hv_nmos clamp into an sg13_lv inverter with keeper |
| drive_buffer | `analog/drive_buffer.spice` | two sg13_lv inverters between each controller output and the analog blocks |
| column | `analog/column.spice` | the top netlist, with the estimated loads of the routes between blocks and to the buses |
| controller | `rtl/column_controller.sv` | conversion logic (counts, samples comp on the rising edge, forms the code and the CDS) and the start-up trim search |

### Sampler gate drive

The switch NMOS has its bulk on VSS, and its gate must never be more than 2.5 V from its
channel or bulk. Its gate therefore swings between 0 and a local drive rail of 2.25 to
2.28 V at every corner, not up to VDDA. The rail is a PMOS source follower whose gate sits
at half VDDA on four diodes, fed by one pbias unit (5 uA) with a 0.5 pF reservoir, and it
recovers within 64 to 132 ns of each transition (sampler bench, CI run of commit
`5529484`), long before the fine phase. The switch and
dummy PMOS wells sit on the rail. The shifter from VDDL has NMOS cascodes on vmid.

### Layout

The comparator and the trim DAC are drawn by Magic scripts that place the kit's device
generators and wire them by hand (`layout/*.tcl`, built by `make layout` into
`build/layout/`; the GDS is never committed). Each has a sign-off configuration of kind
analog, which runs the kit's DRC and an LVS against its schematic, extracts its capacitance,
and simulates its own bench on the extracted netlist at tt, slow_cold and fast_hot.

| Block | Drawn as | Area | Own row |
|---|---|---|---|
| comparator | each pair in its own n-well as dummy, B, A, A, B, dummy, every device two units of two 5 um fingers; the mirror as dummy, diode, load, load, diode, dummy under the gap between the wells; the bridge as three 10.3 um rhigh pieces in series | 756 um2 | `comparator_gm`: the coarse pair's gm within 0.3% over held levels of 0.5 to 1.5 V |
| trim_dac | the 63 units and a dummy in an 8 x 8 array in which every binary group is point symmetric about the centre, the diode's 64 units and the group switches beside it, the PMOS fold and fixed units in one n-well row | 17,638 um2 | `trim_monotonic`: the tail rises at every code step, at every corner and seed |

![Comparator layout](doc/comparator_layout.png)

![Trim DAC layout](doc/trim_dac_layout.png)

The pictures are drawn from the GDS by `scripts/layout_picture.tcl` (`make pictures`). The
column simulates the comparator from the extraction that signoff makes. It simulates the trim
DAC from the project's own extraction, `layout/trim_dac_extract.tcl` (run by `make layout`),
because signoff's extraction gives each of the DAC's 262 fingers as a device of its own and the
column's transients then ran about three times slower. The script extracts the drawn DAC with
Magic and its capacitance, merges each group of parallel fingers into one device whose width,
fingers and junctions are the group's sum, and writes 19 devices. Summed width keeps each
group's threshold mismatch at its area, while its width and length mismatch is drawn once for
the group. signoff matches this netlist with the schematic, and the DAC's own configuration
signs off signoff's own extraction of its tail over every code.

### Controller flow

The controller goes through the stock OpenROAD-flow-scripts flow on sg13g2_stdcell with
`flow/run.tcl`, which is also the `flow` bench of `signoff/column.toml`. Run it with `make flow`
(it needs `FLOW_HOME` set to the flow folder of OpenROAD-flow-scripts). It synthesises
`rtl/column_controller.sv` at the default 64 pairs, places, builds the clock tree and routes with
`flow/config.mk`, repairing timing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
libraries together on one thread. Its output goes to `build/flow`. The script then times the
routed layout at each corner in a session of its own, on parasitics that OpenRCX extracts with
the kit's rules, traces every signal net from pin to pin for opens, and reads the router's final
violation count. It prints `setup_slack_ns` and `hold_slack_ns` (the worst of both corners) and
`route_violations` (router violations plus open nets). `flow/constraint.sdc` derates every cell
and net delay by 5%, early and late.

| Port | Constraint |
|---|---|
| clk | 25 ns, 200 ps edges, 0.2 ns setup and 0.05 ns hold uncertainty |
| rst_n, start, sample_reset, cal, trim_in | change 0 to 13 ns after the rising edge |
| comp | settled 18 ns after the rising edge, driven by sg13g2_inv_1 |
| hold_l | due 3 ns after the rising edge, before the staircase moves |
| other outputs | due 20 ns after the rising edge |
| every output | 17 fF (15 fF of wire and the drive buffer's first inverter) |

comp is asynchronous to the clock, so its 18 ns is a budget for the paths from comp, not a time
that the comparator keeps (see `doc/design_review.rst`, T6). Each decision is sampled by one
flip-flop (hold_l for the coarse one, a trip flag for the fine one), and the timing script
fails if another register takes comp there (T8). In the `flow` run of 2026-12-21 on the
controller of this change the routed block held 1,291 cells (127 flip-flops) in 18,198 um2 of
cell area, on a 241 x 241 um die. A run takes about 3 minutes
of one core. `make controller-picture` draws `doc/controller_layout.png` with KLayout.

### Controller ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | 40 MHz clock; every flip-flop and every comp sample is on the rising edge, and the bench ramps step 5 ns after it |
| rst_n | input | 1 | asynchronous reset, active low |
| start | input | 1 | starts a conversion at the rising edge that samples it |
| sample_reset | input | 1 | taken with start: the conversion is of the reset level |
| cal | input | 1 | starts a calibration at the rising edge that samples it |
| comp | input | 1 | comparator output from the down-shifter, 1 when the held or tracked level is above the pixel |
| trim_in | input | 6 | trim code, passed to trim until a calibration has finished since reset |
| hold_l | output | 1 | 1 holds the coarse level, 0 tracks |
| valid | output | 1 | high for one cycle after each conversion, calibration conversions included |
| cal_busy | output | 1 | high while calibrating |
| cal_error | output | 1 | set when the search ran out of trim range; trim then stays trim_in |
| trim | output | 6 | trim code to the trim DAC: trim_in, the code under test while calibrating, then the code found |
| dither | output | 4 | dither index for the bench's calibration level, 62.5 uV a step, 0 outside the forced pairs |
| code | output | 10 | code of the last conversion |
| cds | output | 10 | reset code minus the last signal code, clipped to 0 .. 1023 |

In the benches, Verilator co-simulates the controller inside ngspice through d_cosim
(`rtl/column_controller_cosim.v` gives it one input vector and one output vector). The output
vector must stay within 32 bits, so cal_busy, cal_error and dither are not brought out there. A
second wrapper, `rtl/column_calibration_cosim.v`, leaves cds inside and brings out cal_busy,
cal_error and dither, with 16 pairs a pass, for `make cosim-calibration`. Its
outputs reach the analog blocks through the sg13_lv drive buffers, and the comparator
reaches it from the down-shifter.

### Calibration

While `cal_busy` is high the bench must hold the pixel at the calibration level plus
`dither` x 62.5 uV. The search converts once normally, then forces pairs of holds at step k
and k + 1 (hold_l rises at the edge that ends cycle k whatever comp shows). It picks k from
the first code so that the forced hold at k predicts a fine count of 5 to 36. Each pass
converts `PAIRS` pairs (64 by default) with the dither index stepping from pair to pair, and
sums F(k + 1) - F(k). Passes 0 to 5 set trim bits 5 to 0 in turn and keep a bit when the sum
exceeds 32 x `PAIRS` or when a forced conversion did not trip. A seventh pass measures the
code on the other side of the crossing from the sixth pass's code and keeps whichever sum
lies closer to 32 x `PAIRS`. With 64 pairs the search takes 1 + 14 x 64 conversions, about
86,000 cycles (2.2 ms).

A forced hold can leave the held level below the pixel, so that comp is low when the fine
ramp starts and rises only after the ramp's 8 mV start step has given it enough overdrive. A
forced conversion therefore counts only once comp has been seen high in the fine phase. The
hold at k + 1 trips within the 64 fine cycles only while the first residue, as the
comparator sees it, stays below about +21 mV, and a first residue below about +2 mV can
read wrong. The first residue as the comparator sees it is the level's distance below step
14 less the comparator's offset. Place the calibration level 11 mV below step 14 (0.967 V),
so that offsets from about -10 to +9 mV are calibrated. The drawn comparator's offsets ran
from -7.8 to +0.3 mV over the corners and seeds of the CI run. The model's own tests place
the level 14 mV below the step, and two of their offset cases at -12 mV are listed misses
(`tests/model/misses.txt`).

A search whose span is still more than half an LSB long at code 63, or short at code 0, has
run out of trim range. The controller then raises `cal_error` and keeps `trim_in` on the
trim DAC.

### Model

`model/` holds a real-number model of the column for Icarus, which the controller drives
through its own ports. `column_sources.sv` makes the clock, the staircase, the fine ramp and
the pixel with dither. `column_model.sv` holds the sampler (it tracks, then holds at V(k) plus
the step's pedestal and a kT/C draw) and the comparator (the coarse decision rises 12.5 ns x
`decision_mv` / overdrive after a step, and the fine trip falls `fine_delay_ns` after the
ramp reaches VREF - u(r, trim)). Its parameter file has one `NAME VALUE...` line each:

| Name | Values |
|---|---|
| corner | the corner's name |
| seed | noise seed, replaced by `+seed=N` |
| offset_mv | comparator offset at the coarse decision |
| decision_mv | overdrive that decides in exactly 12.5 ns |
| fine_delay_ns | comparator delay at the fine slope |
| noise_uv, ktc_uv | comparator noise at each decision and kT/C at each hold, off with `+noise=0` |
| pedestal_mv | 32 values, the held level at the fine trip minus V(k) |
| coarse_gain | 32 values, optional: the coarse pair's gain at each step against the fine table's level, as the comparator sees it; 1 at every step when left out |
| residue_mv | the residue grid of the fine table, ascending |
| fine_mv | 64 lines, a trim code and the fine input below VREF at the static trip at each residue |

A missing, empty or garbled file, a missing name, a wrong count or a value out of range stops
the model with a message.

The boundary, column, seam and convert benches write the parameter file from a
characterisation of the column's own devices, simulated through the run's header and netlist
at its corner and seed (`scripts/calibration_support.tcl`, `benches/boundary_*.inc`). With the
sampler tracking, dc sweeps find the comparator's rising and falling static trips with the
fine input at VREF, and a servo on out1 tabulates the fine input at the static trip for every
trim code at residues of -8 to +56 mV in 16 mV steps. .noise at the trip gives the trip noise,
taken at out1 and so higher than the noise bench's figure at out2. Forced holds at the mid
code, with the pixel 8 mV below each step, give the held level at the trip at each measured
step and the fine delay against the static trip. The other steps are interpolated, which
serves the boundary bench because it judges measured steps alone, and the linearity bench below
measures all 32. The boundary
bench compares the model with the transistors on other holds: at the calibrated code, with the
pixel 14 mV below each step. That comparison is `agreement_lsb`, the figure of the
model_agreement row together with the same comparison on the fitted holds at the mid code.
The two are also printed apart, as `calibrated_agreement_lsb` and `fit_agreement_lsb`.

The linearity bench characterises every step (`benches/linearity_control.inc`). After a lead
conversion that is not read, because it starts from the operating point with the sampler's
drive rail at rest, it holds each step twice at the mid code in consecutive conversions: once
with the pixel 8 mV below the step beneath, and once 8 mV below the step itself, so each step
is seen at residues near 40 and 8 mV. A hold's trip time less the fine delay gives the fine
input at the static trip, and the fine table gives the residue that the comparator sees. The
line through a step's two residues gives its held level at the trip (`pedestal_mv`) and its
`coarse_gain`, and the model uses both tables as they are, without interpolation. One hold a
step is not enough, because the held level at the trip moves with the residue (0.07 to 0.17 mV
over the fine range at tt), and a gain moves the trip in proportion to the residue. Run the search on a parameter file with

```
tclsh scripts/calibrate.tcl --parameters FILE --level 964 --seed 1 --noise on --run /tmp/run
```

It prints each pass's sum, the code found, and the model's boundary error without noise at
steps 1, 14 and 29 (holds forced at s and s + 1, error from the interpolated trip times) at
the code found, with the pixel `--below` mV below each step (14 by default), and at the mid code
32, with the pixel `--below-mid` mV below (the same by default). `make test-model` runs the
model's tests, and `make noise-budget` repeats the search over 40 fixed seeds.

### Benches

| Bench | Deck | Figures |
|---|---|---|
| column | `benches/column.sp` | digital CDS at 5%, 50% and 95% of full scale, each point one reset and four signal conversions a quarter LSB apart: `cds_error_lsb`, `midscale_lsb`, `power_uw` (VDDA over the whole run), `oxide_v` |
| seam | `benches/seam.sp` | 12 conversions half an LSB apart across the decision between holding step 14 and step 15: `max_step_lsb`, `reversals` |
| boundary | `scripts/boundary_bench.tcl`, `benches/boundary_*.inc` | characterisation of the column's own devices for the model, the search on the model, then holds forced at k and k + 1 at steps 14, 1 and 29 at the mid code (pixel 8 mV below step k, the holds the model is fitted on) and at the found code (pixel 14 mV below), each as the comparator sees it (moved by its measured offset, in the model too), errors from interpolated trip times: `error_lsb`, `untrimmed_lsb`, `agreement_lsb` (the larger of `calibrated_agreement_lsb` at the found code and `fit_agreement_lsb` at the mid code), `trim_code`, `offset_mv` |
| decision | `benches/decision.sp` | the coarse decision near step 14: overdrive needed at the sampling edge, the held level's kick, and the fine range left by a late decision: `overdrive_mv`, `kick_mv`, `fine_margin_mv` |
| noise | `benches/noise.sp` | .noise on the comparator and CS stage at the trip point, referred to the input by the gain at 1 kHz: `input_uv` |
| delay | `benches/delay.sp` | the fine ramp at 39.2 mV/us through 1 kOhm, from the static trip point to comp: `fine_ns` |
| sampler | `benches/sampler.sp` | nine conversions spaced as the controller spaces them: pedestal at steps 0/1, 14/15 and 30/31, its change, the held level's drift over the fine phase, on resistance and oxide stress |
| trim | `benches/trim.sp` | fine tail at every trim code |
| convert | `benches/convert.sp` | one reset and one signal conversion, for `make convert` |
| comparator_gm | `benches/comparator_gm.sp` | the drawn comparator alone, tails from bench sources: the coarse pair's gm at the trip at held levels of 0.5 to 1.5 V and its spread, `gm_spread_pct` (`signoff/comparator.toml`) |
| tail | `benches/trim_dac_tail.sp` | the drawn trim DAC alone: its tail at every code, `nonrising_steps`, `smallest_step_na`, `range_ua` (`signoff/trim_dac.toml`) |
| linearity | `scripts/linearity_bench.tcl`, `benches/linearity_control.inc`, `model/linearity_bench.sv` | characterisation of every step, the search on the model, then every code converted on the model at the code found, without noise, from 0.45 to 1.55 V in steps of 1/32 LSB: `dnl_lsb` (largest DNL magnitude between the end codes 0 and 1023, from the code transitions), `inl_lsb` (against the line through the first and last transitions), `missing_codes`, `trim_code` |
| controller | `scripts/controller_bench.tcl`, `model/controller_bench.sv`, `model/reset_bench.sv` | the controller in Icarus around the model, on synthetic columns with known answers: failed checks of the self-checking bench, `failures`, and output bits unknown while reset is held or just after it, `unknown_outputs` |
| flow | `flow/run.tcl` | the controller through the stock OpenROAD flow, timed on its extracted layout at the slow and fast corners: `setup_slack_ns`, `hold_slack_ns`, `route_violations` |
| cosim_calibration | `benches/cosim_calibration.sp`, `scripts/cosim_calibration.tcl` | a cold-start calibration of the transistor column at tt with the controller co-simulated (16 pairs a pass), against the model's searches on the same column's characterisation: `cosim_trim`, `model_trim_16`, `model_trim_64`; run by `make cosim-calibration`, outside CI |

The column, seam and convert benches run through `scripts/calibrated_bench.tcl`: it
characterises the column at the mid code with the middle pair of forced holds, runs the
search on the model, and then runs the deck at the code found, because the specification's
CDS rows are after calibration. Each bench runs the search it needs, and none shares results.

Every bench feeds the column through the bench's source impedances with real edges: the
pixel as a source follower with a 2 kOhm output, both ramps and VREF through 1 kOhm, and
the 40 MHz clock with 200 ps edges. The noise figure is an estimate from .noise, because
ngspice has no periodic noise analysis, and its devices are silent in a transient.

The measurement code (`measure/`, `scripts/*_figures.tcl`) has its own tests in
`tests/measure/`, on synthetic waveforms and codes with known answers, and the model and
the search have theirs in `tests/model/`. `tests/suite.tcl` runs each suite.

The planted faults are patches that the sign-off applies to a copy of the project
(`tests/faults/`), and each must turn a passing check into a failing one:

| Fault | Slip | Caught by |
|---|---|---|
| `trim_msb_on_bit4` (circuit) | the upper half of the trim DAC's MSB group wired to the bit 4 switch, in the schematic and, as drawn to it, in the layout script | `trim_monotonic` in the column's configuration |
| `trim_unit_in_wrong_group` (layout) | one MSB unit typed as a bit 4 unit in the layout's placement table | LVS in the trim DAC's configuration |
| `rail_boost_cascode_off` (circuit) | the gate of the sampler's rail-boost cascode tied to vss instead of vmid, so the boost never fires and step 0 is held before the drive rail recovers | `dnl` in the column's configuration |
| `coarse_phase_one_cycle_short` (logic) | the coarse phase written as `cycle < 31`, so a pixel above about 1.48 V is never held | `controller_bench` |

`oxide_v` is the largest of |Vgs|, |Vgd| and |Vgb| of every sg13_hv device in the column
over the whole CDS run. The kit rates sg13_hv gate oxide at 3.3 V and its models do not flag
a higher voltage, so the project holds this figure to 3.3 V in a row of its own, and the
sampler's devices to 2.5 V. The probes are generated from the netlists by
`scripts/oxide_probes.tcl` at build time.

## Repository

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block, and the column top |
| `layout/` | one Magic Tcl script a drawn block, which `make layout` runs into `build/layout/` |
| `rtl/` | the controller in SystemVerilog and its co-simulation wrapper |
| `model/` | the real-number model of the column and its Icarus benches |
| `benches/` | ngspice decks, one a bench, and their shared fixtures |
| `measure/`, `scripts/` | measurement code, bench drivers and post scripts in Tcl, the probe generator, the table writers of the long sweeps, and the layout picture writer |
| `signoff/` | the sign-off configurations (the column, and the drawn comparator and trim DAC), the locked limits and the pending list |
| `sweeps/` | the configuration of the crossed corners, run by a make target outside CI |
| `flow/` | the controller's OpenROAD flow: its configuration, constraints, driver and timing scripts |
| `tests/` | the measurement and model tests, their hand-written and generated cases, and the planted faults in `tests/faults/` |
| `doc/` | the design review findings, the design failures met, the records of the long sweeps, and the layout pictures (`make pictures`) |
