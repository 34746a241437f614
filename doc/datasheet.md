# alyssum-ramp datasheet

alyssum-ramp is one column of a CMOS image-sensor readout: a 10-bit two-step single-slope ADC
on IHP SG13G2 with digital correlated double sampling. Each column converts the pixel's reset
level and its signal level, each in 96 cycles of a 40 MHz clock, and outputs the difference of
the two codes. A 5-bit coarse staircase of 32 mV steps is held on a 200 fF capacitor at the
first step above the pixel, and a 6-bit fine ramp of 0.98 mV a cycle then resolves the residue.
The comparator has four inputs, so the fine ramp reaches it without a series holding capacitor.
A 6-bit trim of the fine pair's tail, found at start-up by the controller, makes 32 fine codes
span exactly one coarse step.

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

## Main figures

The figures come from the CI run of commit `0ec8c10` on 2026-12-21 (`.ci/run`, a clean clone),
over the corners tt (3.3 V, 1.2 V, 27 C), slow_cold (ss, 3.0 V, 1.08 V, -40 C) and fast_hot (ff,
3.6 V, 1.32 V, 85 C), and over the five seeds of the fixed mismatch set where a row says so.
"Extracted" means the comparator and the trim DAC simulated from their extracted layouts and
the other blocks from their schematics with junction areas and estimated wire loads. "Model"
means the real-number model of the column, whose parameters come from a characterisation of
the extracted column at the same corner.

| Parameter | Condition | Typical (tt) | Worst | Limit | View |
|---|---|---|---|---|---|
| Resolution | | 10 bit | | | |
| Conversion time | one level, 96 cycles at 40 MHz | 2.4 us | | | |
| Full scale | pixel 0.50 to 1.50 V | 1.0 V, 1.00 mV a code after calibration | | | |
| Digital-CDS code error | 5%, 50% and 95% of full scale, after calibration | 0.375 LSB | 0.875 LSB (fast_hot) | 4 LSB typical, 8 LSB every corner | extracted |
| Midscale from the 5% to 95% line | after calibration | 0.125 LSB | 0.125 LSB | 1.5 LSB typical, 3 LSB every corner | extracted |
| Boundary step error | after calibration, steps 1, 14 and 29, five seeds | 0.40 LSB (seed 2) | 0.44 LSB (fast_hot, seed 2) | 0.5 LSB | extracted |
| Boundary step error before trim | mid trim code, five seeds | 0.59 LSB (seed 2) | 0.59 LSB | reported (0.5 LSB stretch) | extracted |
| DNL | every code, after calibration | 0.22 LSB | 0.28 LSB (fast_hot) | 0.8 LSB | model |
| INL | every code, end-point line | 0.26 LSB | 0.40 LSB (fast_hot) | | model |
| Missing codes | | 0 | 0 | | model |
| Model against transistors | boundary error, calibrated and mid code, five seeds | 0.17 LSB | 0.20 LSB (fast_hot) | 0.25 LSB | model and extracted |
| Comparator input noise | 1 kHz to 1 GHz, at -40 and 85 C | 119.4 uV rms | 121.6 uV rms (slow_cold, 85 C) | 250 uV rms (stretch 150) | extracted, estimate from .noise |
| Comparator delay | fine ramp at 39.2 mV/us, at -40 and 85 C | 34.9 ns | 43.9 ns (fast_hot, 85 C) | 60 ns | extracted |
| Analog power | VDDA over a CDS conversion, at the calibrated code | 266.5 uW | | 270 uW | extracted |
| Largest gate-oxide voltage | any sg13_hv device over a CDS run | 2.42 V | 2.61 V (fast_hot) | 3.3 V (kit rating) | extracted |
| Trim range | fine tail at codes 0 and 63 over nominal | 0.746 to 1.253 | 0.747 to 1.252 (slow_cold) | 0.75 and 1.25 | extracted |
| Calibrated trim codes | five seeds | 33 to 36 | 33 to 36 | 0 to 63 | model search |
| Controller setup and hold slack | routed, slow and fast libraries, 5% derate | | 0.49 ns setup, 0.11 ns hold | 0 ns | routed layout |

The linearity figures at the other corners are 0.19 LSB of DNL and 0.27 LSB of INL at slow_cold
(trim code 34) and 0.28 and 0.40 LSB at fast_hot (trim code 33), and the INL at tt is 0.26 LSB
(trim code 34).

## Operating conditions

| Quantity | Value |
|---|---|
| analog supply VDDA | 3.0 to 3.6 V (sg13_hv devices) |
| logic supply VDDL | 1.08 to 1.32 V (sg13_lv devices and sg13g2_stdcell) |
| junction temperature | -40 to 85 C |
| clock | 40 MHz, rising edges 25 ns apart |
| reference current iref | 5 uA into the bias block |
| VREF | 1.00 V through 1 kOhm |
| pixel input | 0.50 to 1.50 V from a source follower of 2 kOhm output resistance |
| coarse staircase | V(k) = 0.53 V + k x 32 mV, k = 0 .. 31, through 1 kOhm, stepping 5 ns after the rising edge that starts cycle k |
| fine ramp | rests at VREF, jumps to VREF + 8 mV 5 ns after the edge that starts cycle 32, then falls 0.98 mV a cycle (39.2 mV/us), through 1 kOhm |

The staircase, the fine ramp and VREF are shared by every column of a sensor and come from
outside the IP. The ramps must step 5 ns after the rising edge, because the controller samples
the comparator on the next rising edge and the sampler opens about 1 ns after that edge.

## Pins

The analog column (`analog/column.spice`, subcircuit `column`):

| Pin | Direction | Function |
|---|---|---|
| vdda, vss | supply | analog supply and ground |
| vddl | supply | logic supply for the trim switches, the drive buffers and the down-shifter's inverter |
| pix | input | pixel level |
| ramp_coarse, ramp_fine, vref | input | staircase, fine ramp and reference |
| iref | input | 5 uA reference current |
| hold_l | input | 1 holds the coarse level, 0 tracks (from the controller, through the drive buffers) |
| t0 .. t5 | input | fine tail trim code from the controller |
| bt0 .. bt4 | input | bias trim code on pins, 5 bits |
| comp | output | comparator decision at VDDL levels, 1 when the held or tracked level is above the pixel |

The controller (`rtl/column_controller.sv`, module `column_controller`):

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | 40 MHz clock; every flip-flop and every comp sample is on the rising edge |
| rst_n | input | 1 | asynchronous reset, active low |
| start | input | 1 | starts a conversion at the rising edge that samples it |
| sample_reset | input | 1 | taken with start: the conversion is of the reset level |
| cal | input | 1 | starts a calibration at the rising edge that samples it |
| comp | input | 1 | comparator output from the column |
| trim_in | input | 6 | trim code used until a calibration has finished since reset |
| hold_l | output | 1 | to the column's hold_l |
| valid | output | 1 | high for one cycle after each conversion, calibration conversions included |
| cal_busy | output | 1 | high while calibrating |
| cal_error | output | 1 | the search ran out of trim range, and trim stays trim_in |
| trim | output | 6 | to the column's t0 .. t5 |
| dither | output | 4 | dither index for the calibration level, 62.5 uV a step |
| code | output | 10 | code of the last conversion |
| cds | output | 10 | reset code minus the last signal code, clipped to 0 .. 1023 |

## Converting

A conversion starts at the rising edge that samples start, and takes 96 cycles (2.4 us). Take
the reset level first with sample_reset high, then the signal level with sample_reset low. In
the coarse phase (cycles 0 to 31) the sampler tracks the staircase, and the controller samples
comp 20 ns after each step. At the first edge that shows the staircase above the pixel it
latches the step k and raises hold_l, so that level stays on the hold capacitor. In the fine
phase (cycles 32 to 95) the controller counts the fine cycles F until comp falls. The code is

    D = 32 k - F + 40, clipped to 0 .. 1023

so that 0.50 V is near code 0 and one code is 1.00 mV after calibration. valid is high for the
cycle after the last one, and cds then holds D(reset) - D(signal) of the signal conversion just
finished. A new start may be given on the last cycle of a conversion, so conversions can follow
each other without a gap: a CDS sample takes 192 cycles (4.8 us).

A pixel below 0.50 V reads code 0, and one above 1.50 V reads 1023.

## Calibrating

Calibrate once after power-up and whenever the supply or the temperature has moved far. Raise
cal for one cycle. While cal_busy is high, hold every column's pixel line at the calibration
level, 11 mV below step 14 (0.967 V), plus dither x 62.5 uV from the column's own dither
output. The search converts once, then forces pairs of holds at step k and k + 1 with the
level dithered by 1/16 LSB from pair to pair, and sets the trim code MSB first from the sum of
the pairs' fine-count differences against 32 per pair. A seventh pass compares the code with
its neighbour across the crossing and keeps the closer one. With the default 64 pairs a pass,
the search takes 1 + 14 x 64 conversions, about 86,000 cycles (2.2 ms). When it ends,
cal_busy falls, and trim holds the code found until the next reset or calibration.

cal_error rises when the search ran out of trim range. trim then stays trim_in, so you can
load a code of your own there. The calibration level serves comparator offsets of about -10 to
+9 mV. A column whose offset lies outside that window calibrates to a wrong code, and its
boundary error can exceed 0.5 LSB (see Limitations).

## Curves

The curves are drawn by `scripts/datasheet_plots.tcl`, run by `make datasheet-plots` on commit
`2f6d04d` on 2026-12-21. That target runs the noise, delay and linearity benches of
`signoff/column.toml` and the tail bench of `signoff/trim_dac.toml` with `signoff sim` (nominal
devices, the comparator and trim DAC from their extracted layouts, the other blocks from their
schematics), and reads the boundary curve from the 30-seed records in `doc/`.

**Transfer and linearity (model).** The model of the column at tt, calibrated by the
controller's own search (trim code 34), converting every level from 0.45 to 1.55 V in steps of
1/32 LSB without noise. DNL is 0.22 LSB at its worst (code 30) and INL 0.26 LSB, with no missing
code. The DNL's spikes fall at the coarse boundaries, every 32 codes.

![Transfer at tt](datasheet_transfer.png)

![DNL and INL at tt](datasheet_dnl.png)

**Boundary error before and after calibration (transistors).** The worst boundary step error of
steps 1, 14 and 29 at each of 30 mismatch seeds and each corner, at the mid trim code (open
circles) and at the code that the search found (dots). The tt and fast_hot seeds come from
commit 34d69f4 and the slow_cold seeds from commit 05925b1, on the same design as the results
above. Every seed above the 0.5 LSB line after calibration has a comparator offset near or
beyond the window that the calibration level serves (see Limitations). Seeds that gave no
figure are missing from the plot.

![Boundary error over seeds](datasheet_boundary.png)

**Comparator noise (estimate).** The input-referred noise density of the comparator and CS stage
at its trip point at 85 C, from .noise, referred to the input by the gain at 1 kHz. ngspice has
no periodic noise analysis, so the clocked circuit's noise is an estimate.

![Input-referred noise](datasheet_noise.png)

**Comparator delay at the fine slope.** The fine ramp at 39.2 mV/us through 1 kOhm and comp at
each corner at 85 C. The delay is taken from the ramp's crossing of the static trip to comp's
fall.

![Fine decision](datasheet_delay.png)

**Trim DAC.** The fine tail of the drawn trim DAC against its code at each corner, extracted.
It runs from 15.0 to 25.4 uA and rises at every code.

![Trim DAC tail](datasheet_trim_tail.png)

## Layout

The comparator and the trim DAC are drawn in Magic from the kit's device generators by
`layout/comparator.tcl` and `layout/trim_dac.tcl`, and the controller is placed and routed by
the stock OpenROAD flow (`flow/`). Each passes DRC and LVS in its own sign-off configuration, or
routes with no violation in the flow bench.

| Block | Area | Matching |
|---|---|---|
| comparator | 756 um2 | each pair common-centroid in its own n-well with dummies, the mirror between the wells, the bridge in three rhigh pieces |
| trim DAC | 17,638 um2 | 63 units and one dummy in an 8 x 8 array, each binary group point-symmetric about the centre |
| controller | 241 x 241 um die, 1,291 cells | sg13g2_stdcell |

![Comparator layout](comparator_layout.png) ![Trim DAC layout](trim_dac_layout.png)

![Controller layout](controller_layout.png)

## Limitations

Each item below is also listed, with its figures and records, in `signoff/pending`.

- **Calibration offset range.** One calibration level serves comparator offsets of about -10 to
  +9 mV, while the drawn comparator's offsets spread from -12.7 to +13.4 mV over the 30-seed
  records. In those records 10 of the 81 seeds that gave a figure missed the 0.5 LSB boundary
  error after calibration, each with its offset near or beyond that window (worst 4.36 LSB at
  fast_hot, -11.6 mV). A sensor's worst columns are therefore not yet covered.
- **Coarse pair's gm.** The drawn coarse pair's gm changes by 0.84 to 1.48% over held levels of
  0.5 to 1.5 V against the design's own 0.3%. The calibrated boundary still meets 0.5 LSB at every
  corner and seed of the fixed set, with step 1 the worst step.
- **Sampler step pedestal.** The held level's pedestal changes by up to 0.040 LSB between
  adjacent steps against the design's own 0.03 LSB, and by up to 0.316 LSB at crossed corners
  where devices and passives are skewed apart.
- **Sampler gate oxide at 3.6 V and -40 C.** At crossed corners with both supplies high and cold
  the sampler's largest gate-oxide voltage reaches 2.70 V against the design's own 2.5 V. The
  kit's rating of 3.3 V is met everywhere.
- **Last fine sample.** A conversion that trips in its last fine cycle takes that sample from
  comp at the edge that also stores the code. A comp edge inside a window of about 0.65 ns
  (CDS) or 2.2 to 4.3 ns (calibration sums and decisions) before that edge at the slow corner
  can split the stored bits.
- **Boundary error before trim.** The stretch row reads up to 0.59 LSB at the mid trim
  code against 0.5 LSB. It is reported and gates nothing, because calibration removes it.
