* Sampler pedestal, on resistance and oxide stress

* supplies, reference and bias at trim code 16
vvdda vdda 0 {vdd}
vvss vss 0 0
vvddl vddl 0 {vddl}
iiref vdda iref 5u
vbt0 bt0 0 0
vbt1 bt1 0 0
vbt2 bt2 0 0
vbt3 bt3 0 0
vbt4 bt4 0 {vddl}
xbias vdda vss vddl iref bt0 bt1 bt2 bt3 bt4 tail_coarse pbias nbias vmid bias
rtail_load tail_coarse vss 100k  ; keeps the coarse tail source saturated, near its 2 V level

* Staircase through 1 kOhm. Each held level (1.5, 0.5, 1.0 V) is reached by
* three 32 mV steps, held 12.5 ns after the last step, and the staircase then
* steps on while the switch is open (capped at 1.55 V). Each release jumps to
* the next start, 1.1 V down after the 1.5 V hold.
vstair stair_source 0 pwl(
+ 0n 1.404 25n 1.404 25.5n 1.436 50n 1.436 50.5n 1.468 75n 1.468 75.5n 1.5
+ 100n 1.5 100.5n 1.532 125n 1.532 125.5n 1.55
+ 300n 1.55 300.5n 0.404 325n 0.404 325.5n 0.436 350n 0.436 350.5n 0.468 375n 0.468 375.5n 0.5
+ 400n 0.5 400.5n 0.532 425n 0.532 425.5n 0.564 450n 0.564 450.5n 0.596 475n 0.596 475.5n 0.628
+ 500n 0.628 500.5n 0.66 525n 0.66 525.5n 0.692 550n 0.692 550.5n 0.724 575n 0.724 575.5n 0.756
+ 600n 0.756 600.5n 0.904 625n 0.904 625.5n 0.936 650n 0.936 650.5n 0.968 675n 0.968 675.5n 1.0
+ 700n 1.0 700.5n 1.032 725n 1.032 725.5n 1.064 750n 1.064 750.5n 1.096 775n 1.096 775.5n 1.128
+ 800n 1.128 800.5n 1.16 825n 1.16 825.5n 1.192 850n 1.192 850.5n 1.224 875n 1.224 875.5n 1.256)
vsweep coarse_source stair_source 0
rcoarse coarse_source ramp_coarse 1k

* hold control, VDDL logic through the drive buffer
vhold hold_logic 0 pwl(
+ 0n 0 87.5n 0 87.7n {vddl} 300n {vddl} 300.2n 0
+ 387.5n 0 387.7n {vddl} 600n {vddl} 600.2n 0
+ 687.5n 0 687.7n {vddl})
xbuffer vddl vss hold_logic hold_l drive_buffer

* sampler, loaded by comparator gate and wire
xsampler vdda vss vddl ramp_coarse hold_l hold vmid sampler
chold_load hold vss 50f

* on resistance probe, zero during the transient
iprobe hold vss 0

.options method=gear reltol=1e-4
.control
set num_threads=1

* on resistance over 0.45 to 1.55 V while tracking, the staircase starts at 1.404 V
alter iprobe dc = 1u
dc vsweep -0.954 0.146 0.01
let ron = (v(ramp_coarse) - v(hold))/1u
let ron_kohm = vecmax(ron)/1000
let ron_low_kohm = vecmin(ron)/1000
echo "on resistance from $&ron_low_kohm to $&ron_kohm kOhm"

* transient with the staircase
alter iprobe dc = 0
tran 20p 890n
echo "transient done"

* held level after the staircase stepped on, against the level at opening
meas tran held_high find v(hold) at=290n
meas tran held_low find v(hold) at=590n
meas tran held_mid find v(hold) at=880n
let pedestal_high = (held_high - 1.5)*1000
let pedestal_low = (held_low - 0.5)*1000
let pedestal_mid = (held_mid - 1.0)*1000
echo "pedestal at 0.5, 1.0, 1.5 V: $&pedestal_low, $&pedestal_mid, $&pedestal_high mV"
let pedestal_mv = abs(pedestal_low)
if abs(pedestal_mid) gt pedestal_mv
  let pedestal_mv = abs(pedestal_mid)
end
if abs(pedestal_high) gt pedestal_mv
  let pedestal_mv = abs(pedestal_high)
end
let pedestal_change_pct = abs(pedestal_high - pedestal_low)/1000*100

* opening, from hold_l at half VDDL until both switch gates have swung 90%
let rail = v(xsampler.drive_rail)
meas tran hold_rise_first when v(hold_l)=0.6 rise=1
meas tran hold_rise_second when v(hold_l)=0.6 rise=2
meas tran hold_rise_third when v(hold_l)=0.6 rise=3
let closed = (v(xsampler.track) gt 0.1*rail) + (v(xsampler.hold_up) lt 0.9*rail)
let open_ns = 0
foreach start $&hold_rise_first $&hold_rise_second $&hold_rise_third
  let window = (time gt $start)*(time lt $start + 12n)
  let late = (vecmax((closed gt 0)*window*time) - $start)*1e9
  if late gt open_ns
    let open_ns = late
  end
end

* settling after release, to 1 mV of the staircase source
meas tran hold_fall_first when v(hold_l)=0.6 fall=1
meas tran hold_fall_second when v(hold_l)=0.6 fall=2
let unsettled = abs(v(hold) - v(coarse_source)) gt 1m
let settle_ns = 0
foreach start $&hold_fall_first $&hold_fall_second
  let window = (time gt $start)*(time lt $start + 24n)
  let late = (vecmax(unsettled*window*time) - $start)*1e9
  if late gt settle_ns
    let settle_ns = late
  end
end

* figures
echo "pedestal_mv = $&pedestal_mv"
echo "pedestal_change_pct = $&pedestal_change_pct"
let ron_kohm = dc1.ron_kohm
echo "ron_kohm = $&ron_kohm"
echo "open_ns = $&open_ns"
echo "settle_ns = $&settle_ns"
.endc

* largest gate-oxide voltage of any thick-oxide sampler device
.include $ROOT/build/sampler_oxide.inc
.end
