Design review findings
======================

The plan was reviewed before any design work by reviewers who were given only the
requirements and the plan, and again in a second reading of the plan. Each finding below
was worked through by hand calculation and has a failing case. The table gives the fix
that the design carries and the test or run that covers it. Where that part of the design
does not exist yet, the finding is listed in ``signoff/pending`` and the rule is written
into the description of the part.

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
     - Each pass sums 16 pairs with the calibration level dithered by 1/16 LSB and
       compares the sum with 512; a seventh pass keeps the better neighbour. The boundary
       bench measures from interpolated trip times, never from counts.
     - Interpolated trip times in the boundary bench (``untrimmed_lsb``). The search and
       its tests come with the calibration search (pending).
   * - R2
     - With the calibration level at 1.000 V the hold at step k + 1 leaves 62 mV of
       residue, which the 64-cycle fine ramp cannot reach, so every pass reads short and
       the search runs to code 0.
     - blocking
     - The calibration level sits 14 mV below step 14, k comes from the first full
       conversion, and a forced conversion that does not trip counts as a span too long.
     - The boundary bench forces k and k + 1 with the pixel 14 mV below step k. The
       controller cases for a late decision and a missing trip come with the calibration
       search (pending).
   * - R3
     - A block deck at seed 3 draws other mismatch than the column at seed 3, so the
       model would trim out a mismatch that the transistors do not have.
     - blocking
     - The model takes its parameters from a deck whose devices are the column's,
       instance for instance.
     - Comes with the model and the mismatch set (pending).
   * - R4
     - A pedestal that changes by 0.3% of the level is a gain error of 2.85 LSB at 95% of
       full scale, and single conversions leave up to 1 LSB of quantization in the
       midscale figure.
     - major
     - The sampler has half-size dummies and its pedestal change is budgeted at 0.1% of
       the level change. Each CDS point is the mean of four signal conversions a quarter
       LSB apart.
     - The sampler bench prints the pedestal at 0.5, 1.0 and 1.5 V and its change
       (rows ``sampler_pedestal`` and ``sampler_pedestal_change``). The column bench
       converts four dithered signals at each point.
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
     - The boundary bench (``untrimmed_lsb`` over three boundaries). At the mid trim code
       and tt the step 1 span reads 0.8 to 3.4 LSB below the step 14 span over five
       seeds, so the case holds for this design too. It is listed as open, and the figure
       after calibration comes with the search (pending).
   * - S2
     - A comparator offset that moves the first forced residue from 14 to 25 mV puts the
       second at 57 mV, beyond the usable 53 mV, so the search reads a long span and
       trims the column about 2 LSB off.
     - major
     - The calibration search must place both forced residues inside the usable fine
       range for a comparator offset of up to 12 mV either way, for example with the
       calibration level about 7 mV below the step and a first residue between -6 and
       20 mV.
     - Comes with the calibration search, tested on the model at both offset limits
       (pending).
