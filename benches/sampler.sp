* Sampler pedestal, drift, on resistance and oxide stress

.include analog/column.spice

* conversion timing, as the controller spaces it
.param period=25n
.param first=250n
.param span={96*period}
.param tend={first + 9*span}
.csparam first={first}
.csparam span={span}
.csparam period={period}
.csparam tend={tend}

* staircase and fine ramp, with ramp_delay
.include benches/ramp_functions.inc
.csparam ramp_delay={ramp_delay}

* Held step of each conversion. Conversions 2, 5 and 8 measure the drift, the
* others the pedestal at the fine trip, in pairs of adjacent steps.
.param step0=0
.param step1=1
.param step2=1
.param step3=14
.param step4=15
.param step5=15
.param step6=30
.param step7=31
.param step8=30
.csparam step0={step0}
.csparam step1={step1}
.csparam step2={step2}
.csparam step3={step3}
.csparam step4={step4}
.csparam step5={step5}
.csparam step6={step6}
.csparam step7={step7}
.csparam step8={step8}

* Pixel 14 mV below each held step, so that the fine ramp trips 500 to 650 ns
* into the fine phase. In the drift conversions the fine input instead runs
* 0.3 V below its ramp, which holds the fine pair fully switched to the mirror
* side from the start, so the comparator stays tripped through every fine
* cycle and cannot kick the hold node. Its mirror node still rises by about
* 1 mV at fast_hot as the fine input falls, and that reaches the hold node
* through the coarse device, so it is part of the figure. An offset above the
* ramp would not do, because out1 then rises into the coarse pair's triode
* region and moves its common source with the fine input.
.param trip_residue=0.014
.param drift_offset=-0.3
.func level(k) {0.53 + 0.032*k}

* supplies, reference and bias at trim code 16
vvdda vdda 0 {vdd}
vvss vss 0 0
vvddl vddl 0 {vddl}
iiref vdda iref 5u
vvref vref_source 0 1.0
rvref vref_source vref 1k
vbt0 bt0 0 0
vbt1 bt1 0 0
vbt2 bt2 0 0
vbt3 bt3 0 0
vbt4 bt4 0 {vddl}

* Ramps through their 1 kOhm source impedance, as in the column benches. The
* staircase has a source of its own in series for the on resistance sweep.
bcoarse stair_source 0 v = 0.53 + 0.032*stair(cycle(max(time - first, 0)))
vsweep coarse_source stair_source 0
rcoarse coarse_source ramp_coarse 1k
bfine fine_ramp 0 v = 1.0 + fall(cycle(max(time - first, 0)))
rfine fine_source ramp_fine 1k

* Fine input offset of the drift conversions. Inputs change 1 ns after a
* conversion's first edge, once its last fine sample is taken.
.func input_change(n) {first + n*span + 1n}
vdrift fine_source fine_ramp pwl(
+ 0 0
+ {input_change(2)} 0 {input_change(2) + 2n} {drift_offset} {input_change(3)} {drift_offset} {input_change(3) + 2n} 0
+ {input_change(5)} 0 {input_change(5) + 2n} {drift_offset} {input_change(6)} {drift_offset} {input_change(6) + 2n} 0
+ {input_change(8)} 0 {input_change(8) + 2n} {drift_offset}
+ )

* fine trim at code 32
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vddl}

* Hold on the rising edge that ends cycle k, release on the one that ends
* cycle 95. The first hold and release only put a release transition ahead
* of conversion 0.
.func hold_on(n, k) {first + n*span + (k + 1)*period}
.func hold_off(n) {first + (n + 1)*span}
vhold hold_logic 0 pwl(
+ 0 0 100n 0 100.2n {vddl} {hold_off(-1)} {vddl} {hold_off(-1) + 200p} 0
+ {hold_on(0, step0)} 0 {hold_on(0, step0) + 200p} {vddl} {hold_off(0)} {vddl} {hold_off(0) + 200p} 0
+ {hold_on(1, step1)} 0 {hold_on(1, step1) + 200p} {vddl} {hold_off(1)} {vddl} {hold_off(1) + 200p} 0
+ {hold_on(2, step2)} 0 {hold_on(2, step2) + 200p} {vddl} {hold_off(2)} {vddl} {hold_off(2) + 200p} 0
+ {hold_on(3, step3)} 0 {hold_on(3, step3) + 200p} {vddl} {hold_off(3)} {vddl} {hold_off(3) + 200p} 0
+ {hold_on(4, step4)} 0 {hold_on(4, step4) + 200p} {vddl} {hold_off(4)} {vddl} {hold_off(4) + 200p} 0
+ {hold_on(5, step5)} 0 {hold_on(5, step5) + 200p} {vddl} {hold_off(5)} {vddl} {hold_off(5) + 200p} 0
+ {hold_on(6, step6)} 0 {hold_on(6, step6) + 200p} {vddl} {hold_off(6)} {vddl} {hold_off(6) + 200p} 0
+ {hold_on(7, step7)} 0 {hold_on(7, step7) + 200p} {vddl} {hold_off(7)} {vddl} {hold_off(7) + 200p} 0
+ {hold_on(8, step8)} 0 {hold_on(8, step8) + 200p} {vddl} {hold_off(8)} {vddl} {hold_off(8) + 200p} 0
+ )
xbuffer vddl vss hold_logic hold_l drive_buffer

* pixel source follower, 2 kOhm output
vpixel pixel_source 0 pwl(
+ 0 {level(step0) - trip_residue}
+ {input_change(1)} {level(step0) - trip_residue} {input_change(1) + 2n} {level(step1) - trip_residue}
+ {input_change(2)} {level(step1) - trip_residue} {input_change(2) + 2n} {level(step2) - trip_residue}
+ {input_change(3)} {level(step2) - trip_residue} {input_change(3) + 2n} {level(step3) - trip_residue}
+ {input_change(4)} {level(step3) - trip_residue} {input_change(4) + 2n} {level(step4) - trip_residue}
+ {input_change(5)} {level(step4) - trip_residue} {input_change(5) + 2n} {level(step5) - trip_residue}
+ {input_change(6)} {level(step5) - trip_residue} {input_change(6) + 2n} {level(step6) - trip_residue}
+ {input_change(7)} {level(step6) - trip_residue} {input_change(7) + 2n} {level(step7) - trip_residue}
+ {input_change(8)} {level(step7) - trip_residue} {input_change(8) + 2n} {level(step8) - trip_residue}
+ )
rpixel pixel_source pix 2k

* bias, trim and sampler as in the column
xbias vdda vss vddl iref bt0 bt1 bt2 bt3 bt4 tail_coarse pbias nbias vmid bias
xtrim vdda vss vddl t0 t1 t2 t3 t4 t5 nbias pbias tail_fine trim_dac
xsampler vdda vss vddl ramp_coarse hold_l hold vmid pbias sampler

* comparator and second stage as the hold load
xcomparator vdda vss pix hold ramp_fine vref tail_coarse tail_fine out1 comparator
xcs vdda vss vddl out1 pbias out2 cs_stage
xshift vdda vddl vss out2 comp pbias down_shifter
ccomp comp vss 5f

* wire loads
xwire_bias vss tail_coarse pbias nbias vmid wires_bias
xwire_trim vss tail_fine t0 t1 t2 t3 t4 t5 wires_trim
xwire_sampler vss ramp_coarse hold_l hold wires_sampler
xwire_comparator vss pix ramp_fine vref wires_comparator
xwire_cs vss out2 wires_cs
xwire_shift vss comp wires_shift

* on resistance probe, zero during the transient
iprobe hold vss 0

.options method=gear reltol=1e-4
.control
set num_threads=1

* on resistance over 0.45 to 1.55 V while tracking, from the 1.522 V rest
alter iprobe dc = 1u
dc vsweep -1.072 0.028 0.01
let ron = (v(ramp_coarse) - v(hold))/1u
let ron_kohm = vecmax(ron)/1000
let ron_low_kohm = vecmin(ron)/1000
echo "on resistance from $&ron_low_kohm to $&ron_kohm kOhm"

* nine conversions
alter iprobe dc = 0
tran 0.1n $&tend 0 0.5n
echo "transient done"
compose steps values $&step0 $&step1 $&step2 $&step3 $&step4 $&step5 $&step6 $&step7 $&step8
compose drifting values 0 0 1 0 0 1 0 0 1
let levels = 0.53 + 0.032*steps
let pedestal = steps*0
let drift = steps*0
let half = v(vddl)[0]/2

* Pedestal at the fine trip, or drift from the first to the last fine sample
let index = 0
while index < 9
  let begin = first + index*span
  let fine_start = begin + 32*period
  let first_sample = fine_start + period
  let last_sample = begin + 96*period - 0.5n
  let level = levels[index]
  let held = 1e3
  if drifting[index] gt 0
    let window = (time ge first_sample)*(time le last_sample)
    let high = vecmax(window*(v(comp) gt half))
    let low = vecmax(window*(v(comp) le half))
    if high gt 0 and low gt 0
      echo "error: the comparator trips inside the drift window of conversion $&index"
      quit 1
    end
    let held_first = 1e3
    meas tran held_first find v(hold) at=$&first_sample
    meas tran held find v(hold) at=$&last_sample
    if held_first gt 100 or held gt 100
      echo "error: no held level in the drift window of conversion $&index"
      quit 1
    end
    let drift[index] = (held - held_first)*1000
    let value = drift[index]
    let settled = (held_first - level)*1000
    echo "drift at $&level V: $&value mV from the first to the last fine sample"
    echo "pedestal at $&level V without a comparator decision: $&settled mV at the first fine sample"
  else
    let untripped = 0
    meas tran untripped find v(comp) at=$&first_sample
    if untripped lt half
      echo "error: the comparator is tripped at the first fine sample of conversion $&index"
      quit 1
    end
    let trip = 1
    meas tran trip when v(comp)=$&half td=$&first_sample cross=1
    if trip gt last_sample
      echo "error: no fine trip in conversion $&index"
      quit 1
    end
    meas tran held find v(hold) at=$&trip
    if held gt 100
      echo "error: no held level at the trip of conversion $&index"
      quit 1
    end
    let pedestal[index] = (held - level)*1000
    let value = pedestal[index]
    let delay_ns = (trip - fine_start)*1e9
    echo "pedestal at $&level V: $&value mV, trip $&delay_ns ns into the fine phase"
  end
  let index = index + 1
end

* pedestal figures, 1 LSB is 1 mV
let pedestal_mv = vecmax(abs(pedestal[0]))
foreach index 4 6
  if abs(pedestal[$index]) gt pedestal_mv
    let pedestal_mv = abs(pedestal[$index])
  end
end
let pedestal_change_pct = abs(pedestal[6] - pedestal[0])/(levels[6] - levels[0])/1000*100
let step_pedestal_lsb = 0
foreach lower 0 3 6
  let change = abs(pedestal[$lower + 1] - pedestal[$lower])
  let lower_level = levels[$lower]
  echo "pedestal change above $&lower_level V: $&change mV"
  if change gt step_pedestal_lsb
    let step_pedestal_lsb = change
  end
end
let drift_lsb = vecmax(abs(drift))

* opening, from hold_l at half VDDL until both switch gates have swung 90%
let rail = v(xsampler.drive_rail)
let closed = (v(xsampler.track) gt 0.1*rail) + (v(xsampler.hold_up) lt 0.9*rail)
let open_ns = -1
let index = 0
while index < 9
  let start = first + index*span + (steps[index] + 1)*period
  let window = (time gt start)*(time lt start + 12n)
  let late = (vecmax((closed gt 0)*window*time) - start)*1e9
  if late gt open_ns
    let open_ns = late
  end
  let index = index + 1
end

* Settling to 1 mV of the staircase source over the 20 ns from the retrace
* to the first sample. The comparator flips back later in that window and
* kicks the hold by about 1 mV, which is tracked out before the hold.
let unsettled = abs(v(hold) - v(coarse_source)) gt 1m
let settle_ns = -1
let index = 0
while index < 9
  let start = first + index*span + ramp_delay
  let window = (time gt start)*(time lt start + 20n)
  let late = (vecmax(unsettled*window*time) - start)*1e9
  if late gt settle_ns
    let settle_ns = late
  end
  let index = index + 1
end

* Drive rail recovery after each hold, to 1 mV of its level at the last fine
* sample. Only the drift conversions count, because a fine trip moves pbias
* and with it the rail.
let recover_ns = -1
foreach index 2 5 8
  let start = first + $index*span + (steps[$index] + 1)*period
  let last_sample = first + ($index + 1)*span - 0.5n
  let settled = 1e3
  meas tran settled find v(xsampler.drive_rail) at=$&last_sample
  if settled gt 100
    echo "error: no drive rail level in conversion $index"
    quit 1
  end
  let window = (time gt start)*(time lt last_sample)
  let late = (vecmax((abs(rail - settled) gt 1m)*window*time) - start)*1e9
  if late gt recover_ns
    let recover_ns = late
  end
end

* figures
echo "pedestal_mv = $&pedestal_mv"
echo "pedestal_change_pct = $&pedestal_change_pct"
echo "step_pedestal_lsb = $&step_pedestal_lsb"
echo "drift_lsb = $&drift_lsb"
let ron_kohm = dc1.ron_kohm
echo "ron_kohm = $&ron_kohm"
echo "open_ns = $&open_ns"
echo "settle_ns = $&settle_ns"
echo "recover_ns = $&recover_ns"
.endc

* largest gate-oxide voltage of any thick-oxide sampler device
.include $ROOT/build/sampler_oxide.inc
.end
