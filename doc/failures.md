# Design failures

Each entry is a failure met while the design was built, with its cause and the fix that the
design now carries. Figures are from ngspice runs of the schematic at the corner named.

## Comparator and second stage

**Fine decision over 100 ns.** The first comparator took 107 to 123 ns to decide at the
fine-ramp slope. out1 sat about 0.8 V past its trip level and had to slew back first. A
200 kOhm rhigh resistor from out1 to the mirror's diode node now limits the first stage's
gain to 6 to 16, and the fine delay is 19 to 29 ns on the column.

**Coarse decisions took 20 to 22 ns at 16 mV of overdrive.** The out1 capacitance and the
full out2 swing were too slow. The mirror and CS devices were shortened, their fingers share
drains, and the clamp was made smaller, which brought it to about 10 ns. The cost is noise,
which rose from about 90 to 160 uV before the CS cascode was added.

**Trip moved by 8 mV with the sweep direction.** A keeper of 0.15u/1u in the down-shifter
gave hysteresis. The keeper is now 0.15u/2u, and the delay bench finds the static trip
sweeping down from above, the same direction as the ramp.

**Clamped level 0.1 to 0.2 V above VDDL.** The clamp was as strong as its bias diode. The
diode now has eight times the clamp's W/L, which leaves the clamped level at VDDL + 35 mV.

**3.24 V across the CS device at 3.3 V.** The column's oxide probe found the common-source
NMOS with its gate near 0 V and its drain at VDDA, which at 3.6 V would exceed the 3.3 V
rating. A cascode now keeps that drain below 0.5 V, and the worst oxide voltage of the
column at fast_hot fell to 2.74 V with the cascode's gate on vmid.

**Noise servo at a false operating point.** The noise bench's servo found points with the
fine input at 1e8 V. Its output is now limited with tanh, its DC gain lowered, and the bench
fails when out2 misses its target.

**Comparator moved the held level by 3.8 mV.** The CS load's gate-drain capacitance coupled
out2's 3.2 V swing into pbias. pbias sagged by 19 mV, and the coarse tail moved by 12 mV over
about 100 ns as it recovered, which the coarse device carried into the hold node (tt). A PMOS
cascode with its gate on VDDL now sits on the CS load, and the comparator's share of the kick
is below 0.02 mV at every corner (decision bench, kick_mv against early_kick_mv).

**Coarse decisions needed 10 to 17 mV of overdrive.** The pairs were 40u/1u and out2 swung to
VDDA. The pairs are now 20u/0.5u (W/L unchanged, a quarter of the gate capacitance on the
hold node), and a small PMOS clamp holds out2 near 2 V. The decision bench now finds 7.9 mV
(tt), 9.6 mV (slow_cold) and 8.4 mV (fast_hot).

**A large clamp slowed decisions.** A 16u clamp with its well on out2 raised the overdrive from
13.6 to 18 mV through its well capacitance. The clamp is now 2u/1u.

**Clamp gate at ground.** With its well on VDDA this would have put 3.6 V across gate and well
at fast_hot. The gate is on VDDL.

**Clamp current.** The clamp carries the load current while comp is low, about 10 uW. The
2.5 uA feed to nbias, which only the unused trim-DAC input drew on, was removed to pay for it.

**Keeper hysteresis and noise.** The 0.15u/2u keeper gave up to 5 mV of input hysteresis at
fast_hot and loaded out2 at the noise bench's operating point (gain 94 instead of 494 at
fast_hot and 85 C). The keeper is now 0.15u/10u, and the noise figure fell to 106 to 116 uV.

**Bridge of 100 kOhm.** It raised the fast_hot overdrive to 13.5 mV and the fine delay to
48 ns, and was reverted to 200 kOhm.

**Coarse device in triode at low levels.** After calibration step 1 read -0.6 to -0.95 LSB
while steps 14 and 29 held within 0.16 LSB. In the forced hold at step 2 the pixel lies 46 mV
below the held level, and with the 200 kOhm bridge out1 rose to 1.196 V against a coarse tail
of 1.291 V, so the pixel's device went into triode. At the fine trip out1 returned to 0.82 V,
the tail fell by 10.6 mV, and the held level followed by 1.18 mV through the hold device's
gate, which couples about a tenth of any tail move into the hold node. At step 15 the tail sits
0.4 V higher and the same swing left the device saturated (tt, nominal). A 50 kOhm bridge cut
the held level's move to 0.10 mV but needed 12 mV of overdrive at fast_hot even with 20 ns to
decide. The bridge is now 100 kOhm, which moves the held level by 0.31 mV at step 2 and 0.08 mV
at step 15, and the conversion timing gives the decision 20 ns (see Controller co-simulation).

**Coarse pair's gm over the range.** The drawn comparator's own bench finds the coarse pair's
gm 0.8 to 1.5% higher at a held level of 1.5 V than at 0.5 V, against the 0.3% budget, with a
fixed tail current. The pair's source-drain voltage runs from about 0.6 to 1.6 V over the range,
and at 0.5 um the thick-oxide device's output conductance is large. Longer pairs of the same
W/L (40u/1u: 0.41%, 80u/2u: 0.25%) or a cascode on each coarse device (0.15 to 0.22%) meet it
on the schematic, but each puts more gate or drain capacitance on the hold node, which C2 of
the design review took off. Not fixed; listed in signoff/pending.

## Sampler

**Step 0 held 25 ns after a release.** With the new timing step 0 settles within 5 ns of the
retrace, yet its pedestal at the trip is +1.86 mV against -0.61 mV at step 1 (tt). An earlier
hold of step 0, 35 ns after the release instead of 25 ns, read -0.08 mV. The drive rail has not
recovered from the release transition's draw when step 0 is held, and the switch and dummy
charges do not cancel the rail's level. At tt the rail sits at 2.211 V at step 0's hold against 2.265 V at rest,
and the held level moves by about 0.045 mV for each mV of rail at the hold. This sets the
pedestal change and step pedestal rows.

**Rail source boosted through a coupling capacitor, and reverted.** The rail source's gate was
put on its own node, held at pbias through a 4 MOhm rhigh and coupled to the rail by 1 pF, so
that a droop turns the source harder on with no added static current. At tt the rail was only
3.4 mV short at step 0's hold, the step pedestal fell from 2.47 to 0.07 LSB and the drift from
0.055 to 0.010 LSB. At slow_cold the rail then took about 1.3 us to settle after a hold, the
drift rose to 0.345 LSB, and step 0 still sat 1.04 mV from step 1, so the change was reverted
(sampler bench, nominal, all three corners). The step pedestal also misses at steps 14 and 15
and 30 and 31 on its own, by 0.035 and 0.033 mV at tt.

**Rail short at step 0 and a follower gate that rose after each hold.** The release draws about
140 fC from the rail (118 fC in its first 4 ns), and the 5 uA source had returned only part of
it 25 ns later, when step 0 is held. The drift at tt did not come mainly through the
comparator's mirror node, as first thought. The rail's droop and recovery couple into the
follower's gate through its channel, more on the way back up, so the 0.5 pF gate capacitor was
left 2 to 4 mV high after each hold, and the rail and held level followed it through the fine
phase. The source is now 1.25 pbias units (6.25 uA) and the gate capacitor 2 pF. Sampler bench,
nominal, commit 4a056d2: pedestal 0.64, 0.41 and 1.58 mV, drift 0.003, 0.007 and 0.029 LSB at
tt, slow_cold and fast_hot, so both rows are met. Step 0 still sits about 1.2 mV (tt) from
step 1, because the rail is still about 31 mV short at its hold, so the step pedestal (0.68 to
2.18 LSB) and the pedestal change at fast_hot (0.181%) still miss. The power row leaves no more
current for the source (269.875 uW at tt against 270). A rail reference that does not follow
VDDA, sized by operating point only, spread from 1.82 to 2.53 V over the corners and was not
built.

**Rail refilled by a pulsed mirror.** A mirror from VDDA now turns on for about 5 ns at each
hold_l edge, from a pulse of hold_l against a copy delayed through an RC, and the static source
is back to 5 uA. Its first cut (boost 8u, 400 kOhm pull-up) left the mirror's tail on for about
20 ns and lifted the rail 114 mV, so step 0's hold found it 9 mV high. A delay resistor of rhigh
alone gave too much charge at slow_cold and too little at fast_hot, and one of rppd alone the
reverse; the delay is now part of each, with the boost at 2.85u. A reservoir cut to 0.2 pF met
every row at tt but made the pedestal follow the held level at slow_cold (change 0.105%,
steps 14/15 0.113 mV) and was reverted. In the CI run of commit 11e01af step 0 sits within
0.03 LSB of step 1 at every corner, the pedestal change is 0.055, 0.028 and 0.040% at tt,
slow_cold and fast_hot, and the column's power at tt is 266.5 uW. The step pedestal still misses
at steps 14/15 and 30/31 (0.032, 0.035 and 0.040 LSB), where the rail is settled and the
pedestal changes faster with the held level near 1 V.

**Noise bench's operating point with the rail boost.** With the boost in the sampler, the noise
bench's operating point failed at -40 C at tt, slow_cold and fast_hot: gmin and source stepping
gave up and the transient fallback settled with the servo at its limit (CI run of commit
c821b98). Between pulses the node below the boost's cascode is held by nothing but leakage. A
weak PMOS keeper that held it at VDDL (commit 1e37bc0) let the noise bench converge, but it
added a device, so the mismatch draws moved, and in the next CI run the boundary bench's
characterisation failed at slow_cold on two seeds (a transient that stopped at 0.38 us, and a
.noise operating point off its servo target). The keeper was removed. The noise bench now starts
with the boost off and gives Newton 1,000 iterations, and all six noise runs converge with the
figures of the commit before the boost (98.7 to 121.6 uV).

**-30 mV pedestal from gate skew.** The two switch gates were 1.2 ns apart. Both now come
from the shifter node that falls first.

**-5 mV pedestal at 0.5 V with dummies.** The hold side took about 70% of the channel
charge. A balance capacitor on the ramp side and dummy gates that switch two stages later
even out the split.

**vmid kicked by 0.3 V.** The switch PMOS wells on vmid coupled each edge into it. vmid has
a 0.5 pF decoupling capacitor in the sampler.

**2.5 to 2.8 V of oxide stress in the shifter.** VDDL edges coupled through the pull-downs
and drove the latch nodes 0.2 to 0.57 V below ground. NMOS cascodes on vmid fixed it.

**Gate rail too low at slow_cold.** A rail at 0.67 of VDDA gave 2.0 V at slow_cold, 9.8 kOhm
on resistance, 24 ns settling and a -5 mV pedestal at mid-range. The divider's lower leg now
has two PMOS diodes, which lift the rail to about 2.2 V at every corner.

**Rail sag of 0.27 V a transition.** Crowbar current and the make-before-break overlap of
the drivers caused it. Plain complementary inputs and a 2 pF reservoir reduced it.

**Pedestal in the column larger than in the sampler bench.** The sampler bench loaded the
hold node with 50 fF, but in the column the hold node also drives the comparator's coarse
device (about 100 fF). In the boundary bench the held level at the fine trip sat 0.5 mV
below the staircase at step 1 and 3.0 mV below at step 30, and changed by 0.76 mV between
steps 1 and 2. The sampler bench now drives the real comparator and measures the pedestal at
the comparator's trip. With that load the pedestal is 4.3 to 4.4 mV, its change over the
window 0.16 to 0.19%, and its change over one step 0.36 to 2.1 LSB, so three of the
sampler's rows are not met.

**Dummies resized for the comparator load, and reverted.** Dummies of 0.55 and 0.46 of the
switch instead of half (2.2u and 3.7u) brought the sampler bench's pedestal to 1.2 to 1.8 mV,
but left its change at 0.15 to 0.20% and its step change at 0.25 to 2.1 LSB. In the column
they made the boundary far worse: the untrimmed boundary error rose to +3.5 LSB at several
seeds, and four of fifteen forced conversions at k + 1 no longer tripped within the fine
range. The NMOS dummy is on while the switch holds, and its gate sits on the drive rail,
which recovers over about a microsecond after each transition through its 1.6 uA divider,
so its channel charge keeps moving the held level through the fine phase. The half-size
dummies were restored. A stiffer drive rail is the next step, and the sampler bench should
space its holds as a conversion does, because at one hold every 175 ns the rail droops from
2.21 to 1.89 V.

**Held level moved by the comparator's decision.** The seam bench shows codes that step
back by 2 to 3 LSB where the decision changes from holding step 14 to holding step 15
(0.966 V gives 467 and 0.9665 V gives 464 at tt). At 12 mV of overdrive the comparator
decides just at the falling edge, so the switch opens while the coarse pair is still moving.
The coarse pair's common source fell by 11 mV over the next 50 ns and pulled the held level
down by 2.7 mV through the gate capacitance of the coarse device, which is about half the
hold capacitor. In the late case the held level instead rose by 1.9 mV during the fine phase,
the drift described above. Both effects are larger than the boundary budget. The coarse
common source moved because out2's swing pulled pbias (see Comparator and second stage), and
the coarse device now has a quarter of its gate capacitance; the drift was fixed with the
follower rail below.

**Held level drifting through the fine phase.** The drive rail fell from 2.21 to 2.12 V at each
hold and recovered over about 1.5 us through the 1 MOhm divider into its 2 pF reservoir. The
NMOS dummy's gate sits on the rail while holding, so its channel charge followed the rail into
the hold node: about 1.5 mV over the fine phase at 1.01 V. The rail is now a PMOS source
follower fed by one pbias unit (5 uA), and the held level drifts by 0.022 LSB (tt), 0.021 LSB
(slow_cold) and 0.060 LSB (fast_hot) from the first to the last fine cycle. About 0.04 LSB of
the fast_hot figure comes through the comparator's mirror node, which rises by about 1.15 mV
over the fine phase even with the comparator held tripped.

**Switch wells on vmid.** Each hold kicked vmid by about 10 mV, and its divider took more than
1 us to recover, which moved the held level by up to 0.3 mV at 1.49 V. The switch and dummy
PMOS wells now sit on the drive rail.

**Follower gate on a long divider.** The rail's droop coupled into the follower's gate through
its well, and a 0.5u/10u divider took more than 1 us to settle. Four 8u/2u diodes now set
the gate.

**Drift bench placements.** With the pixel 70 mV below the held level the comparator neared
its trip late in the fine phase and moved the held level by up to 8.8 mV, and with the fine
input 0.3 V above its ramp out1 drove the coarse pair into triode. The drift conversions now
run the fine input 0.3 V below its ramp, so the comparator stays tripped.

**Step 0 held before it settles.** The staircase drops by 1 V at the start of each conversion,
and step 0 is held 12.5 ns later, while settling takes about 15.8 ns. Its held level is 0.7 to
2.3 mV high, which alone sets the step-pedestal and pedestal-change figures; the pairs at steps
14/15 and 30/31 change by 0.008 to 0.063 LSB.

**Drive rail too high in the cold at 3.6 V.** The follower's gate sits at half VDDA, and its
Vsg grows at -40 C, so the rail reached 2.42 V at ff and 2.55 V at ss with VDDA = 3.6 V, and a
sampler gate oxide saw 2.59 and 2.70 V against the 2.5 V that the sampler's rows allow (crossed
corners). Not fixed yet, and listed.

## Bias and trim DAC

**pbias at VDDA.** The trim mirror drained into a dangling net. It now drains into pbias.

**Trim span 3.5% high.** The feed and fold drains sit at a higher voltage than their diodes.
The unit diode has 64 units instead of 63.

## Layout

**Bridge not seen as a resistor by LVS.** Magic writes an rhigh without its nSD and EXTBlock
layers. The comparator script copies each rhigh pSD shape to 7/0 and 111/0 in the GDS, and
drops the generator's guard ring, whose p+ would fall under that nSD; a separate p+ strip ties
the substrate.

**A failed implant step left a GDS that make accepted.** Magic exits 0 after a Tcl error. The
script now deletes the old GDS, writes a working file and renames it only at the end.

**Minimum-area errors.** Lone gate pads on Metal1 (0.074 um2) and resistor heads joined by
Metal1 straps failed the area rules. The pads grow by 0.04 um and the straps are on Metal2.

**out1 wiring cost decision margin.** The first comparator layout put 11.8 fF on out1, which cut
the decision bench's margin from 12.9 to 12.4 mV. The out1 devices now sit inside each pair and
out1 drops between the wells onto the mirror, for 7.8 fF.

**Extracted trim DAC three times slower.** Magic extracts every finger of the DAC as its own
device, 262 against 79 in the schematic, also when the diode and switches are drawn as
multi-finger devices, and the column's transients ran about three times slower on it. The
column now simulates the project's own extraction (layout/trim_dac_extract.tcl), in which each
group of parallel fingers is one device of summed width: 19 devices. The nominal boundary run
at tt took 229 s of CPU against the schematic's 343 s, with boundary errors of 0.147 against
0.159 LSB after calibration and 0.420 against 0.422 LSB at the mid code (commit b771372 against
e7ad6e2).

**Merged extraction's labels on vias.** The labels that name the DAC's inner nets first sat on
via centres, and Magic moved each onto Via2. They now sit on the Metal3 trunks between vias.

**Merged extraction with pre_layout at 1.** Magic leaves the kit's pre_layout at its default of
1, which adds the schematic's overlap estimates on top of the extraction and shortened the PMOS
fold and fixed units by 0.1 um. The script sets pre_layout=0 on every device, as signoff's own
extraction does.

## Controller co-simulation

**12.5 ns for a coarse decision.** comp was sampled on the falling edge, 12.5 ns after each
staircase step, and the comparator needed 8 to 10 mV of overdrive to be seen in time, which
left 11.7 to 12.9 mV of fine range for offset. The ramps now step 5 ns after the rising edge and
the controller samples on the next rising edge, so a decision has 20 ns and the sampler opens
about 1 ns after the edge, before the staircase moves. The last fine sample then falls on the
edge that stores the code, so the controller takes it from comp directly, for the code and the
calibration sums alike.

**XSPICE time behind vtime.** d_cosim printed "XSPICE time is behind vtime" up to 1,128 times
when the transient's largest step was forced to 50 ps, and once when a logic input edge fell
exactly on a clock breakpoint. The codes were unchanged. The benches keep logic input edges
off the clock edges and let ngspice choose its step, with 0.5 ns as the largest (1 ns in the
column and seam benches since 2026-12-21, which gave the same codes and figures at tt and no such
message).

**CDS code of 670 read as 414.** With cal_busy and dither added, the wrapper's output vector
grew to 33 bits, and ngspice's vlnggen glue lost bit 32, which carried cds[9]. The wrapper's
output is back to 28 bits, and cal_busy, cal_error and dither stay inside it.

## Controller flow

Figures from runs of the `flow` bench on 2026-12-21, on the controller of commit 2418509.

**trim_in to trim late by 10.9 ns.** Every output was first due 3 ns after the edge, while
trim_in may change up to 13 ns after it and reaches trim through a multiplexer alone. Only
hold_l, which must open the sampler before the staircase moves, keeps the 3 ns; the other
outputs are due 20 ns after the edge.

**comp paths late by 0.11 ns at a 20 ns input delay.** The path from comp through the pass
sum, its distance from the target and the choice of code into found takes 5.3 ns at the slow
corner, and repair could not close it. A lower target period for ABC gave the same netlist.
comp is now timed as settled 18 ns after the edge, a budget for its paths (design review, T6).

**Routing four times slower on the platform's tracks.** The platform's routing tracks miss the
cells' 0.48 x 0.42 um grid, so pin access took 132 s and detailed routing 449 s over 21
iterations. On tracks on that grid, with 30% of each layer's capacity reserved in global
routing, they take 15 s and about 120 s.

**Disconnected flag taken for opens.** After extraction OpenROAD marked 1,018 of 1,580 nets as
disconnected on a layout without opens. The flow bench traces each net's pins and wire shapes
itself. On a copy with one net's wire deleted and one buffer moved by 0.96 um it found exactly
the three broken nets.

**One comp edge split between registers.** comp reached hold_l and the five coarse_step bits
at one edge through logic of different delays, and likewise the seven fine_count bits. On the
routed layout at the slow corner their deadlines spread over 0.076 and 0.057 ns, so a comp edge
inside that window could raise hold_l while coarse_step kept its old value, or store a fine
count with mixed bits. hold_l alone now samples the coarse decision and a trip flag alone the
fine one, and coarse_step and fine_count load the cycle until their flag is set. The outputs
are unchanged cycle for cycle (controller bench and model tests).

## Column

**Late coarse decision with a large pedestal.** The first assembled column converted 0.970 V
as code 483 where about 470 was due. The comparator had not resolved the 8 mV of overdrive at
step 14 within the 12.5 ns to the falling edge, so it held step 15, and the first sampler
left a pedestal of -14.7 mV on the held level, which the fine conversion read as 14.7 codes.
The late decision is expected and absorbed by the overlap. The sampler was reworked (see
above), and the same conversion now gives a CDS code of 500 for an ideal 500.

## Calibration and model

**Forced conversions read F = 0.** With the hold forced at k the held level can sit below the
pixel, so comp is low when the fine ramp starts. The 8 mV start step is less than the overdrive
the comparator needs to rise before the first fine sample, so the controller latched F = 0,
every pass read long, and the search ran to code 63 (tt, seed 1, offset +13.5 mV: -4.97 LSB
after calibration against 1.07 LSB before). A forced conversion now counts only once comp has
been seen high in the fine phase, and the same column calibrates to code 38 on the model.

**Search at a rail without a flag.** A search that ran out of trim range ended on code 63 or 0
silently and could leave the column worse than untrimmed. It now raises cal_error and keeps
trim_in when the span at the rail is more than half an LSB off.

**Sixteen pairs a pass were too noisy.** With 209 uV of comparator noise and 144 uV of kT/C
the calibrated boundary moved by up to 0.3 LSB on the model over 40 seeds. A pass now converts
64 pairs (0.05 to 0.07 LSB).

**Calibration level window.** With the level about 6 mV below step 14 the first forced residue
fell below the comparator's lowest usable residue (about +2 mV) for offsets above about 4 mV.
The level is now 14 mV below step 14 and k is chosen for a first fine count of 5 to 36.

**Icarus limits.** fork and join_none inside automatic tasks lost their delays and values, so
the model's comp changes are tagged delayed nonblocking assignments. Automatic queues crashed
vvp, and a carriage return written as a string escape matched the letter r, so the parameter
reader is a static task that compares with 8'd13.

**Static trip in the wrong state.** comp has about 2.5 mV of hysteresis from the down-shifter's
keeper (before its lengthening), and a fresh dc operating point 0.3 mV above the trip landed in
the low state, so a fine sweep found no crossing. The characterisation sweeps down from above
the rising trip.

**Separate operating points were slow.** Each `op` took about 0.8 s. The fine table comes from
one nested dc sweep with a servo on out1, 64 s for 64 codes and 9 residues at tt.

**One hold a step does not give the held level as the comparator sees it.** A first cut of the
linearity bench held every step once, with the pixel 8 mV below it, and took the coarse gain at
every step from a static servo sweep at 8 and 40 mV of residue. At tt the model then read the
mid-code boundary pairs at steps 1, 14 and 29 0.156, 0.071 and 0.075 LSB above the
transistors' own pairs. The held level at the trip moves with the residue: with the pixel
40 mV below a step it sat 0.07 to 0.17 mV lower than with 8 mV, most at step 2. A static sweep
does not see this, and one residue cannot tell it from an offset. Each step is now held twice,
and the line through the two residues gives its held level and gain. The model then predicted
the boundary bench's calibrated holds at code 34 within 0.02 LSB (-0.163, +0.065 and +0.038 LSB
against -0.183, +0.065 and +0.038 on transistors), where the boundary bench's own six-hold
model gave -0.027, +0.064 and +0.008 (linearity and boundary benches, nominal, tt, working tree
on commit 34d69f4).

**The first conversion after the operating point.** The linearity deck's first conversion
starts from the operating point with the sampler's drive rail at rest. Under the planted fault
`rail_boost_cascode_off`, step 0's hold there read a normal held level while its second hold
read 2.1 mV high, so the step's line took a gain of 0.920. A lead conversion that is not read
now comes first.

**Coarse pair's well on VDDA, tried as the model fault.** Tying both coarse devices' wells to
VDDA lowered the pair's gm spread over 0.5 to 1.5 V from 1.08% to 0.31% (comparator_gm bench,
schematic, tt), and the linearity bench read 0.094 LSB of DNL against 0.219 LSB without it. The
body effect's change of gm with the held level runs against the change from the pair's
source-drain voltage, so this slip makes the column more linear, and it cannot serve as a
fault of the dnl row. The planted fault is the rail-boost cascode's gate on vss instead.

## Benches

**Characterisation servo at its limit.** With the 100 kOhm bridge the fine table's point at
trim code 0 and a 56 mV residue needed 76 mV of fine input at tt, seed 1, beyond the servo's
80 mV tanh reach less its margin, and the characterisation stopped. The servo now reaches
100 mV.

**Model bench waiting forever.** After the timing change the model's boundary bench set each
pixel level 4 ns before a conversion's first edge, which by then lay in the past, and Icarus
took the negative delay as a huge one, so the model tests hung. The level is now set 1 ns after
the edge, as in the transistor benches.

**Forced hold at k + 1 outside the fine range.** With the drawn comparator the boundary bench's
offsets ran from -7.8 to +0.3 mV, and at -7.4 mV (tt, seed 4) and -7.8 mV (fast_hot, seed 4)
the hold at step 15 of a pixel 14 mV below step 14 left about 53 mV of residue, beyond the
fine range, so the characterisation stopped. The bench now moves the pixel by the offset that
its static trip measures before the forced holds, and the model's holds move with it.

**False operating point in the noise bench.** On the drawn comparator at tt and -40 C the
operating point failed gmin and source stepping, and the transient fallback settled with the
servo at its limit (out2 at 2.57 V). Node sets near the trip (out1, out2, the down-shifter's
input and comp) fixed it.

**Noise servo lost at slow_cold.** With the CS cascode in place, the noise bench's servo
could no longer hold out2 at VDDL/3 at slow_cold and -40 C, and ended with out2 at 29 mV. The
cascode on vmid leaves saturation below about 0.9 V there. The servo now holds out2 at 0.9 V,
just above the down-shifter's switching level, where comp is settled low. At mid-rail the
figure would read 52 to 68 uV, because the keeper then no longer loads out2 through the
clamp; the figure at 0.9 V (130 to 200 uV) is the one that counts near a decision.

**Cascode gate moved from vmid to VDDL.** vmid also biases the sampler's switch wells, and
with the cascode's gate on it, out2's full swing couples into vmid through the cascode's
gate-drain capacitance (about 12 mV by estimate against vmid's 0.5 pF; not measured on its
own). The gate now sits on VDDL. A first cascode on VDDL, four times as
wide as the CS device, raised the fine delay at fast_hot and 85 C from 32 to 49 ns through
its drain capacitance on out2. At twice the width it is 36.6 ns, and the noise at 0.9 V is
133 to 209 uV.

**Seam window off the decision.** The first seam bench swept 16 levels a quarter LSB apart
just below step 14 (0.976 to 0.980 V). The comparator needs 10 to 17 mV of overdrive to
decide within the 12.5 ns to the falling edge, so every level there held step 15 and the
sweep never crossed the decision. The bench now sweeps from 17.5 to 10 mV below step 14,
half an LSB apart.

**DC sweeps against the bench staircase.** The staircase is a function of time, which is not
zero in every dc analysis, so the level jumped between steps 14 and 31 and a static trip came
out wrong. The decision bench takes both trips from settled transients, and the boundary
characterisation drives the coarse input from its own static source.

**Vectors lost between analyses.** Vectors made with `let` in an ngspice control block belong to
the current plot and vanish after the next analysis. Loop state is kept in `set` variables, and
each figure is written out right after the analysis that makes it.

**Fine table's servo off its solution at slow_hot.** At the crossed corner slow_hot (ss,
3.0 V, 85 C) the convert bench stopped in the characterisation: five of the table's 320
points held the servo at its limit with out1 0.47 to 0.80 V from its target, also in the second
sweep with more iterations (crossed-corner run of commit b606c29). The servo's gain puts the
tanh limiter into saturation for out1 errors above about 1 uV, so Newton loses the loop at most
points and falls back to gmin stepping, which can land off the solution. The points that a
sweep in the other direction missed were others, so the deck now sweeps again in reverse after
the second sweep, and the driver takes each point from the first sweep that met it. The same
bench then converted a CDS of 500 for an ideal 500 at slow_hot (`signoff sim sweeps/crossed.toml
convert --corner slow_hot --samples 0` on commit 77498de). A lower servo gain converged
faster but left up to 20 uV of static error, and a linear servo ran away to a false state.

**Capacitors of the merged trim DAC in a new order each build.** Magic lists the extracted
capacitors in an order that changes from run to run, so two CI runs of the same commit simulated
the column with its matrix in another order, and ngspice's results differed in their last
digits (CI runs of commits c821b98 and b457e47). The extraction script now writes them in the
order of their nets.

**Time step too small in the forced conversions.** With the merged trim DAC and the new sampler,
the boundary bench's transient stopped at single seeds and corners with a time step too small on
VDDL's current or on the CS stage's cascode node (fast_hot seed 3 and slow_cold seed 4, in CI and
in `signoff sim ... boundary --corner slow_cold,fast_hot`), also with the sampler of the third
attempt. ngspice's cshunt option now puts 10 aF on every node of the boundary deck, far below
any node's own capacitance, and the stopped run at slow_cold seed 4 then ran through.

**Operating point for .noise off its target at slow_cold.** In the 30-seed run at slow_cold on
commit 05925b1, seven seeds stopped in the characterisation: the operating point taken for the
model's trip noise, with the servo on out1, settled 0.23 to 0.68 V off its target. The five
seeds of CI did not meet it. The noise bench met the same failure at -40 C and was mended by
starting with the rail boost off and more Newton iterations; the boundary deck has not had that
change yet.

**Operating point for .noise off the servo's target.** The characterisation's .noise point
takes the same servo approach as the fine table, and at the crossed corners fast_cold,
slow_cold_high, fast_slow_passives and slow_n_fast_p of commit 34d69f4 it settled 0.14 to
0.61 V off the target, so the convert bench stopped there. Seven slow_cold seeds of the
30-seed record stopped the same way. The node sets and added Newton iterations that mended
the noise bench were not carried into the boundary deck. Not fixed yet: the operating point
for .noise must be the dc solution at the trip rather than a servo's, and both cases are
listed in `signoff/pending`.
