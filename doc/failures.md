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

## Sampler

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
the drift described above. Both effects are larger than the boundary budget. Not fixed yet:
a smaller coarse device (with the noise it costs), a stiffer drive rail, and a hold that
opens only after the comparator has settled are the candidates.

## Bias and trim DAC

**pbias at VDDA.** The trim mirror drained into a dangling net. It now drains into pbias.

**Trim span 3.5% high.** The feed and fold drains sit at a higher voltage than their diodes.
The unit diode has 64 units instead of 63.

## Controller co-simulation

**XSPICE time behind vtime.** d_cosim printed "XSPICE time is behind vtime" up to 1,128 times
when the transient's largest step was forced to 50 ps, and once when a logic input edge fell
exactly on a clock breakpoint. The codes were unchanged. The benches keep logic input edges
off the clock edges and let ngspice choose its step, with 0.5 ns as the largest.

## Column

**Late coarse decision with a large pedestal.** The first assembled column converted 0.970 V
as code 483 where about 470 was due. The comparator had not resolved the 8 mV of overdrive at
step 14 within the 12.5 ns to the falling edge, so it held step 15, and the first sampler
left a pedestal of -14.7 mV on the held level, which the fine conversion read as 14.7 codes.
The late decision is expected and absorbed by the overlap. The sampler was reworked (see
above), and the same conversion now gives a CDS code of 500 for an ideal 500.

## Benches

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
