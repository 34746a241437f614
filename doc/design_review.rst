Design review findings
======================

The plan was reviewed before any design work by reviewers who were given only the
requirements and the plan, and again in a second reading of the plan (R and S cases). The
first built column was then reviewed from its netlists and the waveforms of its convert
bench (C cases), the plan for the calibrated boundary was read once more before that work
started (N cases), the calibration sequence as built was read by a reviewer who had no
part in it (K cases), and so was the change of the conversion timing before it was built
(T cases). Each finding has a failing case worked through by hand or by
simulation. The table gives the fix that the design carries and the test or run that covers
it. Where a fix is not complete, the finding is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A forced pair near the calibration level reads a difference of 32 fine codes for
       every boundary error from -0.74 to +0.77 LSB, so a search on whole codes ends up to
       0.85 LSB off, and a binary search stops up to a whole trim step away.
     - blocking
     - Each pass sums forced pairs with the calibration level dithered by 1/16 LSB and
       compares the sum with 32 per pair; a seventh pass keeps the better neighbour. A pass
       converts 64 pairs, not 16 (see N5). The boundary
       bench measures from interpolated trip times, never from counts.
     - The model tests on synthetic spans and levels with known codes (``make test-model``,
       search cases), and the boundary bench, which measures from interpolated trip times
       at the mid and the calibrated code. A pass now sums 64 pairs (see N5).
   * - R2
     - With the calibration level at 1.000 V the hold at step k + 1 leaves 62 mV of
       residue, which the 64-cycle fine ramp cannot reach, so every pass reads short and
       the search runs to code 0.
     - blocking
     - The calibration level sits 11 mV below step 14 (14 mV in the model's own tests), k
       comes from the first full conversion, and a forced conversion that does not trip
       counts as a span too long.
     - The model tests of a first decision one step late and of a forced conversion that
       does not trip (late cases). The boundary bench forces k and k + 1 with the pixel
       14 mV below step k, moved by the comparator's measured offset.
   * - R3
     - A block deck at seed 3 draws other mismatch than the column at seed 3, so the
       model would trim out a mismatch that the transistors do not have.
     - blocking
     - The model takes its parameters from a characterisation of the column's own
       devices, simulated through the run's header and netlist at its corner and seed. The
       calibrated forced holds run in a second ngspice session of the same circuit text.
     - The boundary bench repeats the rising static trip at code 32 in both sessions and
       fails when the two differ by more than 1 uV. They were equal to the printed digit
       at every seed run so far.
   * - R4
     - A pedestal that changes by 0.3% of the level is a gain error of 2.85 LSB at 95% of
       full scale, and single conversions leave up to 1 LSB of quantization in the
       midscale figure.
     - major
     - The sampler has half-size dummies and its pedestal change is budgeted at 0.1% of
       the level change. Each CDS point is the mean of four signal conversions a quarter
       LSB apart.
     - The sampler bench, now with holds spaced as conversions are, prints the pedestal
       and its change over the range (rows ``sampler_pedestal`` and
       ``sampler_pedestal_change``). The column bench converts four dithered signals at
       each point. The change is still 0.19% at tt, listed as pending.
   * - R5
     - With the fine ramp resting at VREF + 4 mV and a -2 mV pedestal, one code is
       2.5 LSB wide and the next is skipped at all 32 seams.
     - major
     - The fine ramp rests at VREF and starts at VREF + 8 mV. V(0) is 0.53 V. The coarse
       decision is made on the tracked level and the residue is converted on the held
       level.
     - The seam bench converts pixel levels half an LSB apart across the decision between holding step 14 and step 15 (rows
       ``seam_steps`` and ``seam_order``). The DNL row on the model comes later (pending).
   * - R6
     - At VDDA = 3.6 V a cross-coupled up-shifter or a VDDA inverter that drives the
       transmission gate holds 3.6 V across a gate oxide rated for 3.3 V.
     - major
     - The shifter has cascodes on the mid-rail bias vmid, the switch gates swing only
       between 0 and a local 2.2 V rail, and devices with more than 2 V on the gate have
       the rated length. The CS stage's NMOS, found at 3.24 V between gate and drain at
       3.3 V, has a cascode.
     - The column bench prints the largest gate-oxide voltage of any thick-oxide device
       (row ``gate_oxide``, 3.3 V), and the sampler bench that of its own devices
       (row ``sampler_oxide``, 2.5 V).
   * - S1
     - Calibration matches the pairs at step 14 only. A 1% change of the coarse pair's
       gm over 0.5 to 1.5 V is 0.32 LSB over a step, and pedestal slope adds 0.03 LSB,
       so boundaries near the ends of the range can miss 0.5 LSB while step 14 passes.
     - major
     - The boundary bench forces holds at the bottom (step 1), calibration (step 14) and
       top (step 29) boundaries and reports the largest magnitude. The boundary budget
       carries the gm change and the pedestal slope.
     - The boundary bench (``error_lsb`` and ``untrimmed_lsb`` over three boundaries).
       Step 1 read -0.6 to -0.95 LSB after calibration while steps 14 and 29 held within
       0.16 LSB. The cause was not the switch but the comparator: at the hold at k + 1 the
       pixel lies 46 mV below the held level, out1 rose to within 0.1 V of the coarse
       tail, the pixel's device went into triode, and its common source fell by 10 mV at
       the fine trip, which took the held level down by 1.2 mV through the hold device's
       gate. A 100 kOhm bridge instead of 200 kOhm keeps out1 0.18 V below the tail, and
       step 1 now reads -0.13 to -0.33 LSB after calibration at every corner and seed (CI
       run of commit 5529484, with the drawn comparator).
   * - S2
     - A comparator offset that moves the first forced residue from 14 to 25 mV puts the
       second at 57 mV, beyond the usable 53 mV, so the search reads a long span and
       trims the column about 2 LSB off.
     - major
     - The search takes k from the first conversion's full code, which carries the
       offset, and picks the step whose hold predicts a first fine count of 5 to 36.
     - The model tests at offsets from -12 to +12 mV in 2 mV steps at both ends of the
       untrimmed spread (offsets cases). Two of the 26 cases are listed misses (see N1).
   * - C1
     - The drive rail fell from 2.21 to 2.12 V at each hold and recovered over about
       1.5 us, and the NMOS dummy's gate on it carried the rail into the held level: about
       1.5 mV across the fine phase at 1.01 V and 0.2 mV at 1.49 V.
     - blocking
     - The rail is a PMOS source follower fed by one pbias unit, and the switch wells sit
       on it. The sampler bench spaces its holds as conversions do, and a row of the
       project's own, ``sampler_drift``, holds the drift to 0.05 LSB.
     - Sampler bench: 0.022, 0.021 and 0.060 LSB at tt, slow_cold and fast_hot with the
       first comparator, and 0.061 LSB at tt with the drawn one and the new timing (CI run
       of commit 5529484). That drift came through the follower's gate, which the rail's
       recovery left a few mV high after each hold. With a 2 pF gate capacitor and a
       6.25 uA source the drift was 0.003, 0.007 and 0.029 LSB (sampler bench, nominal,
       commit 4a056d2). With the pulsed rail boost that followed it is 0.003, 0.002 and
       0.029 LSB (CI run of commit 11e01af), so the row is met.
   * - C2
     - The coarse decision's settling moved the held level by 2.7 mV when the switch
       opened while the pair still moved, and every forced hold at k sat 2 to 3.5 mV below
       its partner at k + 1, so calibration at step 14 left steps 1 and 29 off by up to
       5 LSB.
     - major
     - The CS load has a PMOS cascode, so out2's swing no longer pulls pbias and the
       coarse tail, and the coarse devices have a quarter of their gate capacitance.
     - Decision bench (``kick_mv``): the comparator's share is below 0.02 mV at every
       corner. Boundary bench at tt: the held levels at k and k + 1 now differ by less
       than 0.1 mV at steps 14 and 29.
   * - C3
     - At 12 mV of overdrive the comparator decided about 13 ns after the step, so late
       decisions left residues up to about 49 mV against the usable 53 mV.
     - major
     - Shorter pairs, a clamped out2 and a lighter keeper, and then a change of the
       conversion timing (T cases): the ramps step 5 ns after the rising edge and the
       controller samples comp on the next rising edge, so a decision has 20 ns instead
       of 12.5 ns. A row of the project's own, ``decision_margin``, holds the margin left
       by a late decision to 12 mV at every corner.
     - Decision bench: 4.3, 2.9 and 6.9 mV of overdrive, 16.7, 18.1 and 14.1 mV of margin
       at tt, slow_cold and fast_hot on the schematic, and 14.1 to 18.2 mV with the drawn
       comparator in the CI run of commit 5529484. At the eight crossed corners the
       schematic left 14.6 to 18.5 mV.
   * - C4
     - The untrimmed boundary error spanned -1.14 to +3.96 LSB over five seeds against a
       trim reach of about 3.8 LSB.
     - major
     - With C1 and C2 fixed the spread shrank: the search finds codes 32 to 37 at every
       corner and seed in the CI run of commit 5529484, at least 26 codes from either end.
     - Boundary bench (``trim_code``) at every corner and seed.
   * - C5
     - A goal on the untrimmed boundary error bounded a bench figure, which the goals
       check never measures.
     - minor
     - The locked limits carry the stretch row ``boundary_untrimmed`` instead. The limits
       were copied again and the 'tool:' row was removed.
     - ``signoff lock`` and the boundary bench.
   * - N1
     - With the calibration level about 6 mV below step 14 the forced pair at k + 1 left
       the fine range for offsets above about +3 mV.
     - blocking
     - The model showed that the usable first residue, as the comparator sees it, runs
       from about +2 to +21 mV, because below +2 mV comp is low when the fine ramp starts.
       The level sat 14 mV below step 14, k is chosen for a first fine count of 5 to 36,
       and a forced conversion counts only after comp has been high in the fine phase (see
       K1). With the drawn comparator, whose offsets ran from -7.8 to +0.3 mV, a -7.8 mV
       offset put the first residue at 21.8 mV and the search ended at code 53, so the
       transistor benches now place the level 11 mV below step 14.
     - Model tests at offsets of -12 to +12 mV at both ends of the untrimmed spread, with
       the level 14 mV below step 14: 24 of 26 pass on the new timing. At -1.2 LSB and at
       +4.0 LSB with -12 mV the hold at k + 1 does not trip and the search ends off or
       flags an error. Listed misses. The boundary bench at every corner and seed.
   * - N2
     - Calibration at step 14 alone leaves steps 1 and 29 with the coarse pair's gm
       change, the pedestal change and the drift, about 0.88 LSB in all.
     - blocking
     - Each term has its own budget and bench: drift (``sampler_drift``), pedestal
       change (``sampler_pedestal_change``) and the coarse pair's gm, whose row comes with
       the drawn comparator.
     - Boundary bench at steps 1, 14 and 29 after calibration. Step 1 is still off (see
       S1).
   * - N3
     - The calibrated boundary, column and seam runs would roughly double CI time.
     - major
     - Each bench keeps its characterisation and forced holds in sessions of one circuit
       text, the column, seam and convert benches characterise with the middle pair
       alone, and the README gives each bench's CPU time.
     - The clean-clone run took 172 core-minutes (see K5).
   * - N4
     - Three boundaries cannot show a kink in the held level between steps.
     - major
     - Not yet fixed. The model's pedestal table holds the six measured steps and
       interpolates the others. The table of all 32 steps comes with the linearity bench.
     - Pending (``column:spec:dnl``).
   * - N5
     - With 209 uV of comparator noise and 144 uV of kT/C a sum of 16 forced differences
       scatters the calibrated boundary by up to 0.3 LSB.
     - major
     - The model draws seeded trip noise sized from the characterisation's .noise and the
       hold's kT/C, the search runs on it, and a pass converts 64 pairs.
     - ``make noise-budget``: 0.05 to 0.07 LSB of extra error at 64 pairs over 40 seeds.
   * - K1
     - At tt, seed 1 (offset +13.5 mV) the model's comparator was low at the fine start,
       every forced hold at k read F = 0, and the search ran to code 63: -4.97 LSB after
       calibration against 1.07 LSB before. The transistors rose 7.5 ns after the start.
     - blocking
     - A forced conversion counts only once comp has been seen high in the fine phase.
     - Model test on that column's parameter file (characterised case): code 38 and
       0.05 LSB.
   * - K2
     - A search that ran out of trim range ended on code 63 or 0 without a flag.
     - major
     - The controller raises ``cal_error`` and keeps trim_in when the span at the rail is
       more than half an LSB off.
     - Model tests of a span short and long at every code, and of a crossing between
       codes 0 and 1.
   * - K3
     - After calibration steps 1 and 29 failed at every tt seed, because the held levels
       at k and k + 1 differed with the comparator's overdrive at the hold.
     - blocking
     - Fixed with C2 at steps 14 and 29, and at step 1 with the comparator's 100 kOhm
       bridge (see S1).
     - Boundary bench.
   * - K4
     - The model's pedestals and fine delay are fitted on the very forced holds it is
       compared with, so the agreement at the mid code is partly circular. With the pixel
       8 mV below step 14 instead of 14 mV, the model and the transistors differed by
       0.67 LSB on the first comparator.
     - major
     - The characterisation places the pixel 8 mV below each step, and the model is
       fitted there. The calibrated run places it 14 mV below, and ``agreement_lsb``
       compares the model with the transistors on those holds alone. The fitted holds'
       comparison is printed as ``fit_agreement_lsb``.
     - Boundary bench at tt, nominal, commit a5aa36a: agreement 0.155 LSB on the
       calibrated holds and 0.120 LSB on the fitted ones; the model tests search-3
       check the second placement.
   * - K5
     - The calibrated boundary, column and seam benches took about 151 core-minutes at
       three corners on the first measurement, over the budget with the rest of CI.
     - major
     - The boundary transients take a largest step of 1 ns (0.03 LSB against 0.5 ns), the
       fine table a 16 mV residue grid, and the seam bench 12 levels instead of 16. The
       whole clean-clone run still took 172 core-minutes against about 150; shorter forced
       conversions are not built, and this is listed as pending (``ci_cpu_time``).
     - The clean-clone run's CPU time and each bench's share, recorded in the README.
   * - X1
     - The crossed corners (``make crossed-corners``, ``doc/crossed_corners.md``) put 2.59
       and 2.70 V on a sampler gate oxide at 3.6 V and -40 C with fast or slow devices,
       because the drive rail follows half VDDA plus a PMOS Vsg that grows in the cold.
     - major
     - Not yet fixed. A rail referred to a fixed voltage rather than to half VDDA would
       hold it below 2.5 V. Listed with the crossed-corner drift and decision margins.
     - The crossed-corner record; the column still converts a CDS of 500 for an ideal
       500 at all eight crossed corners.
   * - T1
     - The proposed timing takes the last fine sample on the edge that also stores the code.
       A last count added to the code alone leaves the pass sum and the overrun flag on the
       stored count, 64, so a forced conversion that trips at F = 63 reads long. An Icarus
       run of a pair with F = 14 and 63 gave a sum of 50 with an overrun instead of 49.
     - blocking
     - One combinational final count, taken from comp on that edge, feeds the code, the
       pass sum, the overrun flag and the first step alike.
     - Model test late-2.2: at a level where every hold at k + 1 trips at F = 63, the pass
       sums 499 for 16 pairs without an overrun, and the calibration bench rebuilds each
       decision from the codes without a failure.
   * - T2
     - With a 50 kOhm bridge and the sample 20 ns after the step, the comparator needs
       12.1 mV of overdrive at fast_hot, which leaves 8.9 mV of fine range against 12 mV.
     - blocking
     - The bridge is 100 kOhm, not 50. With 20 ns the decision bench finds 4.3 mV (tt) and
       6.9 mV (fast_hot) of overdrive, 16.7 and 14.1 mV of margin.
     - Decision bench at every corner.
   * - T3
     - The ramp delay must reach every ramp source and hold schedule: the model's sources,
       the boundary bench's forced holds and plan, the sampler bench, the model's boundary
       bench and the characterisation's step time. The model with undelayed sources holds
       one step high and the search fails from its first pass.
     - major
     - One ramp_delay parameter in the ramp functions and the sampler bench, 5 ns in the
       model's sources, and every hold and plan time written from the period and that delay.
     - ``make test-model``, the boundary bench and the sampler bench.
   * - T4
     - With 50 kOhm the fine delay at fast_hot was 53 ns against the 60 ns row.
     - minor
     - Taken with T2 (100 kOhm).
     - Delay bench.
   * - T5
     - Benches changed the pixel 3 to 5 ns before a conversion's first edge, which is now
       the previous conversion's last fine sample.
     - minor
     - Every bench and the model's boundary bench change the pixel 1 to 3 ns after that
       edge, before the retrace at 5 ns.
     - Column, convert, seam, sampler and boundary benches.
   * - T6
     - comp reaches the code and the pass sum through the adders within one edge, so a comp
       edge inside the setup window could split their bits.
     - minor
     - Not fixed. The last fine sample is taken from comp at the edge that also stores the
       code, and the count there can only be 63 or 64, so only code[0] follows comp. The CDS,
       the pass sum and the search's end-of-pass registers follow it through adders, and on
       the routed layout at the slow corner their deadlines spread over about 0.65, 2.2 and
       4.3 ns. It matters only for a conversion that trips in its last fine cycle. Computing
       both results and letting comp select between them last would narrow the windows
       without a change of the cycle timing.
     - The flow bench's timing lines, which print each group's spread (listed in
       ``signoff/pending``, ``controller_last_sample``).
   * - T7
     - The code offset's comment still gave half a cycle of sampling.
     - minor
     - The comment gives 0.8 of a cycle.
     - Reading the controller.
   * - T8
     - The routed controller showed comp reaching hold_l and the five coarse_step bits, and
       the seven fine_count bits, at one edge through logic of different delays. At the slow
       corner their deadlines spread over 0.076 and 0.057 ns, so one comp edge could raise
       hold_l while coarse_step kept its old value (up to 16 steps of error), or store a fine
       count with mixed bits.
     - major
     - hold_l alone samples the coarse decision and a trip flag alone the fine one.
       coarse_step and fine_count load the cycle until their flag is set and never see comp.
       Every output is the same cycle for cycle.
     - The controller bench and reset test, the model tests, and the flow bench, whose
       timing script fails unless each decision is sampled by one register.
