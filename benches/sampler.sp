* Sampler pedestal, on resistance and oxide stress

.include analog/column.spice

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

* fine trim at code 32
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vddl}

* Staircase through 1 kOhm. Each level is reached by a 32 mV step and held
* 12.5 ns after it. The staircase then steps on and rests at the 1.522 V top
* through the fine phase, as in a conversion. The release comes 12.5 ns before
* the drop to the next start, which is more than 1 V for the 0.5 and 0.53 V levels.
vstair stair_source 0 pwl(
+ 0n 1.522 50n 1.522 50.5n 1.468 75n 1.468 75.5n 1.5 100n 1.5
+ 100.5n 1.532 225n 1.532 225.5n 0.468 250n 0.468 250.5n 0.5 275n 0.5
+ 275.5n 0.532 287.5n 0.532 288n 1.522 400n 1.522 400.5n 0.968 425n 0.968
+ 425.5n 1 450n 1 450.5n 1.032 462.5n 1.032 463n 1.522 575n 1.522
+ 575.5n 0.498 600n 0.498 600.5n 0.53 625n 0.53 625.5n 0.562 637.5n 0.562
+ 638n 1.522 750n 1.522 750.5n 0.53 775n 0.53 775.5n 0.562 800n 0.562
+ 800.5n 0.594 812.5n 0.594 813n 1.522 925n 1.522 925.5n 0.562 950n 0.562
+ 950.5n 0.594 975n 0.594 975.5n 0.626 987.5n 0.626 988n 1.522 1100n 1.522
+ 1100.5n 0.946 1125n 0.946 1125.5n 0.978 1150n 0.978 1150.5n 1.01 1162.5n 1.01
+ 1163n 1.522 1275n 1.522 1275.5n 0.978 1300n 0.978 1300.5n 1.01 1325n 1.01
+ 1325.5n 1.042 1337.5n 1.042 1338n 1.522 1450n 1.522 1450.5n 1.458 1475n 1.458
+ 1475.5n 1.49 1500n 1.49 1500.5n 1.522 1625n 1.522 1625.5n 1.49 1650n 1.49
+ 1650.5n 1.522 1675n 1.522 1675.5n 1.55)
vsweep coarse_source stair_source 0
rcoarse coarse_source ramp_coarse 1k

* hold control, VDDL logic through the drive buffer
vhold hold_logic 0 pwl(
+ 0n 0 87.5n 0 87.7n {vddl} 212.5n {vddl} 212.7n 0 262.5n 0
+ 262.7n {vddl} 387.5n {vddl} 387.7n 0 437.5n 0 437.7n {vddl} 562.5n {vddl}
+ 562.7n 0 612.5n 0 612.7n {vddl} 737.5n {vddl} 737.7n 0 787.5n 0
+ 787.7n {vddl} 912.5n {vddl} 912.7n 0 962.5n 0 962.7n {vddl} 1087.5n {vddl}
+ 1087.7n 0 1137.5n 0 1137.7n {vddl} 1262.5n {vddl} 1262.7n 0 1312.5n 0
+ 1312.7n {vddl} 1437.5n {vddl} 1437.7n 0 1487.5n 0 1487.7n {vddl} 1612.5n {vddl}
+ 1612.7n 0 1662.5n 0 1662.7n {vddl} 1787.5n {vddl} 1787.7n 0)
xbuffer vddl vss hold_logic hold_l drive_buffer

* Pixel 14 mV below each level, so the coarse pair is 14 mV off balance at the
* hold. The fine input then starts 8 mV above the trip point and falls four
* times faster than the fine ramp, to keep the bench short.
vpixel pixel_source 0 pwl(
+ 0n 1.486 212.5n 1.486 213n 0.486 387.5n 0.486 388n 0.986 562.5n 0.986
+ 563n 0.516 737.5n 0.516 738n 0.548 912.5n 0.548 913n 0.58 1087.5n 0.58
+ 1088n 0.964 1262.5n 0.964 1263n 0.996 1437.5n 0.996 1438n 1.476 1612.5n 1.476
+ 1613n 1.508)
rpixel pixel_source pix 2k
vfine fine_source 0 pwl(
+ 0n 1 100n 1 100.5n 0.994 212.5n 0.9764 213n 1 275n 1
+ 275.5n 0.994 387.5n 0.9764 388n 1 450n 1 450.5n 0.994 562.5n 0.9764
+ 563n 1 625n 1 625.5n 0.994 737.5n 0.9764 738n 1 800n 1
+ 800.5n 0.994 912.5n 0.9764 913n 1 975n 1 975.5n 0.994 1087.5n 0.9764
+ 1088n 1 1150n 1 1150.5n 0.994 1262.5n 0.9764 1263n 1 1325n 1
+ 1325.5n 0.994 1437.5n 0.9764 1438n 1 1500n 1 1500.5n 0.994 1612.5n 0.9764
+ 1613n 1 1675n 1 1675.5n 0.994 1787.5n 0.9764 1788n 1)
rfine fine_source ramp_fine 1k

* bias, trim and sampler as in the column
xbias vdda vss vddl iref bt0 bt1 bt2 bt3 bt4 tail_coarse pbias nbias vmid bias
xtrim vdda vss vddl t0 t1 t2 t3 t4 t5 nbias pbias tail_fine trim_dac
xsampler vdda vss vddl ramp_coarse hold_l hold vmid sampler

* comparator and second stage as the hold load
xcomparator vdda vss pix hold ramp_fine vref tail_coarse tail_fine out1 comparator
xcs vdda vss vddl out1 pbias out2 cs_stage
xshift vdda vddl vss out2 comp pbias down_shifter
ccomp comp vss 5f

* wire loads
xwire_bias vss tail_coarse pbias nbias vmid wires_bias
xwire_trim vss tail_fine t0 t1 t2 t3 t4 t5 wires_trim
xwire_sampler vss ramp_coarse hold_l hold wires_sampler
xwire_comparator vss pix ramp_fine vref out1 wires_comparator
xwire_cs vss out2 wires_cs
xwire_shift vss comp wires_shift

* on resistance probe, zero during the transient
iprobe hold vss 0

.options method=gear reltol=1e-4
.control
set num_threads=1

* on resistance over 0.45 to 1.55 V while tracking, from the 1.522 V start
alter iprobe dc = 1u
dc vsweep -1.072 0.028 0.01
let ron = (v(ramp_coarse) - v(hold))/1u
let ron_kohm = vecmax(ron)/1000
let ron_low_kohm = vecmin(ron)/1000
echo "on resistance from $&ron_low_kohm to $&ron_kohm kOhm"

* transient through every level
alter iprobe dc = 0
tran 0.1n 1800n
echo "transient done"

* Pedestal at each level, taken where the comparator trips on the fine ramp
compose levels values 1.5 0.5 1.0 0.530 0.562 0.594 0.978 1.010 1.490 1.522
let pedestal = levels*0
let half = v(vddl)[0]/2
let index = 0
while index < 10
  let start = 50n + index*175n + 50n
  let release = start + 112.5n
  let trip = 1
  meas tran trip when v(comp)=$&half td=$&start cross=1
  if trip gt release
    echo "error: no fine trip before the release at $&release"
    quit 1
  end
  let held = 1e3
  meas tran held find v(hold) at=$&trip
  if held gt 100
    echo "error: no held level at $&trip"
    quit 1
  end
  let level = levels[index]
  let pedestal[index] = (held - level)*1000
  let value = pedestal[index]
  let delay_ns = (trip - start)*1e9
  echo "pedestal at $&level V: $&value mV, trip $&delay_ns ns into the fine ramp"
  let index = index + 1
end
let pedestal_mv = vecmax(abs(pedestal[0,2]))
let pedestal_change_pct = abs(pedestal[0] - pedestal[1])/1000*100

* pedestal change between adjacent steps, 1 LSB is 1 mV
let step_pedestal_lsb = 0
foreach lower 3 4 6 8
  let change = abs(pedestal[$lower + 1] - pedestal[$lower])
  let lower_level = levels[$lower]
  echo "pedestal change above $&lower_level V: $&change mV"
  if change gt step_pedestal_lsb
    let step_pedestal_lsb = change
  end
end

* opening, from hold_l at half VDDL until both switch gates have swung 90%
let rail = v(xsampler.drive_rail)
let closed = (v(xsampler.track) gt 0.1*rail) + (v(xsampler.hold_up) lt 0.9*rail)
let open_ns = -1
let index = 0
while index < 10
  let start = 50n + index*175n + 37.5n
  let window = (time gt start)*(time lt start + 12n)
  let late = (vecmax((closed gt 0)*window*time) - start)*1e9
  if late gt open_ns
    let open_ns = late
  end
  let index = index + 1
end

* Settling after each drop to the next start, to 1 mV of the staircase source.
* The window ends 16 ns after the drop, because the comparator flips back later
* in it and kicks the hold by about 1 mV, which is tracked out before the hold.
let unsettled = abs(v(hold) - v(coarse_source)) gt 1m
let settle_ns = -1
let index = 0
while index < 10
  let start = 50n + index*175n
  let window = (time gt start)*(time lt start + 16n)
  let late = (vecmax(unsettled*window*time) - start)*1e9
  if late gt settle_ns
    let settle_ns = late
  end
  let index = index + 1
end

* tracking error when the switch opens
let track_error_mv = 0
let index = 0
while index < 10
  let start = 50n + index*175n + 37.5n
  let held = 1e3
  let source = 1e3
  meas tran held find v(hold) at=$&start
  meas tran source find v(coarse_source) at=$&start
  if held gt 100 or source gt 100
    echo "error: no tracking error at $&start"
    quit 1
  end
  if abs(held - source)*1000 gt track_error_mv
    let track_error_mv = abs(held - source)*1000
  end
  let index = index + 1
end
echo "largest tracking error at the opening: $&track_error_mv mV"

* figures
echo "pedestal_mv = $&pedestal_mv"
echo "pedestal_change_pct = $&pedestal_change_pct"
echo "step_pedestal_lsb = $&step_pedestal_lsb"
let ron_kohm = dc1.ron_kohm
echo "ron_kohm = $&ron_kohm"
echo "open_ns = $&open_ns"
echo "settle_ns = $&settle_ns"
.endc

* largest gate-oxide voltage of any thick-oxide sampler device
.include $ROOT/build/sampler_oxide.inc
.end
