Coarse decision at the sampling edge and the held level after it

.include analog/column.spice

* Conversion timing. The staircase starts mid-conversion through first, so
* that a transient begins at step 11 and a DC point sees step 14.
.param period=25n
.param span={96*period}
.param step=14
.param start_cycle=11.5
.param first={-(step + 0.5)*period}
.param level={0.53 + 0.032*step}
.csparam period={period}
.csparam step={step}
.csparam start_cycle={start_cycle}
.csparam level={level}
.csparam logic={vddl}

* Rising edge that ends the step's cycle, 20.1 ns after the step at
* mid-swing, because the staircase steps 5 ns after its own edge. The
* controller's input bridge, its co-simulated flip-flop and its output
* bridge add 0.25 ns before the drive buffer sees hold.
.param edge={(step - start_cycle + 1)*period + 0.1n}
.param fine_start={(32 - start_cycle)*period}
.csparam edge={edge}
.csparam fine_start={fine_start}
vhold hold_logic 0 pwl(0 0 {edge + 0.15n} 0 {edge + 0.35n} {vddl})
xbuffer_hold vddl vss hold_logic hold_l drive_buffer

* column supplies, bias pins and ramps
.include benches/supplies.inc

* trim code 32
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vddl}

* Pixel source follower, 2 kOhm output. The shift source lowers the pixel
* until 10 ns after the edge, for the trip in the fine phase's direction.
.param pixel_shift=0
vpixel pixel_base 0 {level}
vshift pixel_source pixel_base pwl(0 {pixel_shift} {edge + 10n} {pixel_shift} {edge + 10.5n} 0)
rpixel pixel_source pix 2k

* column, comp loaded by a controller input
xcol vdda vss vddl pix ramp_coarse ramp_fine vref iref
+ hold_l t0 t1 t2 t3 t4 t5 bt0 bt1 bt2 bt3 bt4 comp column
ccomp comp vss 5f

.save v(comp) v(hold_l) v(xcol.hold) v(ramp_coarse) v(ramp_fine)

.control
set num_threads=1
let threshold = logic/2
set threshold = "$&threshold"

* check that the staircase rests on the step
op
let rest_level = v(ramp_coarse)
let rest_fine = v(ramp_fine)
if (abs(rest_level - level) > 1m) | (abs(rest_fine - 1) > 1m)
  echo "error: the ramps rest at $&rest_level and $&rest_fine V, not at step $&step and vref"
  quit 1
end

* start the transients at step 11
let transient_first = -start_cycle*period
alterparam first = $&transient_first
reset

* Find the comparator's own trip in the direction a conversion crosses it.
* The hold opens at the edge, and comp is read at the start of the fine
* phase, 437 ns later, so only the static trip against the held level counts.
* A DC sweep cannot be used, because it does not hold the staircase's time.
* Each bisection here and below stops at 0.1 mV, well inside the margin's
* slack, because every step costs a transient.
let bound_level = level + 0.015
set above = "$&bound_level"
let bound_level = level - 0.015
set below = "$&bound_level"
alter vpixel dc = $above
tran 0.1n $&fine_start 0 0.2n
meas tran sample find v(comp) at=$&fine_start
if sample > $threshold
  echo "error: comp settles high with the pixel 15 mV above the step"
  quit 1
end
alter vpixel dc = $below
tran 0.1n $&fine_start 0 0.2n
meas tran sample find v(comp) at=$&fine_start
if sample < $threshold
  echo "error: comp settles low with the pixel 15 mV below the step"
  quit 1
end
let gap = $above - $below
while gap > 100u
  let pixel = ($above + $below)/2
  set pixel = "$&pixel"
  alter vpixel dc = $pixel
  tran 0.1n $&fine_start 0 0.2n
  meas tran sample find v(comp) at=$&fine_start
  meas tran held find v(xcol.hold) at=$&fine_start
  if sample > $threshold
    set below = $pixel
  else
    set above = $pixel
  end
  set held = "$&held"
  let gap = $above - $below
end

let rising_mv = ($held - ($above + $below)/2)*1000
set rising_mv = "$&rising_mv"

* Find the trip in the fine phase's direction. The pixel starts 30 mV low, so
* comp is high when the hold opens, and rises to the level under test 10 ns
* later. The keeper's hysteresis lies between the two trips.
alterparam pixel_shift = -0.03
reset
let shift_end = edge + 10n
set shift_end = "$&shift_end"
let bound_level = level + 0.015
set above = "$&bound_level"
let bound_level = level - 0.015
set below = "$&bound_level"
alter vpixel dc = $above
tran 0.1n $&fine_start 0 0.2n
meas tran early find v(comp) at=$shift_end
meas tran sample find v(comp) at=$&fine_start
if (early < $threshold) | (sample > $threshold)
  echo "error: comp does not fall with the pixel rising to 15 mV above the step"
  quit 1
end
alter vpixel dc = $below
tran 0.1n $&fine_start 0 0.2n
meas tran sample find v(comp) at=$&fine_start
if sample < $threshold
  echo "error: comp falls with the pixel rising to 15 mV below the step"
  quit 1
end
let gap = $above - $below
while gap > 100u
  let pixel = ($above + $below)/2
  set pixel = "$&pixel"
  alter vpixel dc = $pixel
  tran 0.1n $&fine_start 0 0.2n
  meas tran sample find v(comp) at=$&fine_start
  meas tran held find v(xcol.hold) at=$&fine_start
  if sample > $threshold
    set below = $pixel
  else
    set above = $pixel
  end
  set held = "$&held"
  let gap = $above - $below
end
alterparam pixel_shift = 0
reset

* Take the comparator's own offset from the trip the fine conversion sees, so
* that the hysteresis counts as overdrive, and refer it to the tracked level
let offset_mv = ($held - ($above + $below)/2)*1000
let hysteresis_mv = $rising_mv - offset_mv
let trip = level - offset_mv/1000
set trip = "$&trip"
print offset_mv hysteresis_mv

* Bisect the pixel level for the smallest overdrive seen at the edge. The
* pixel 32 mV below the trip must be seen, and 2 mV above it must not.
let sample_end = edge + 1n
set sample_end = "$&sample_end"
let bound_level = $trip - 0.032
set seen = "$&bound_level"
let bound_level = $trip + 0.002
set missed = "$&bound_level"
alter vpixel dc = $seen
tran 0.1n $sample_end 0 0.2n
meas tran sample find v(comp) at=$&edge
if sample < $threshold
  echo "error: comp is not seen high at the edge with 32 mV of overdrive"
  quit 1
end
alter vpixel dc = $missed
tran 0.1n $sample_end 0 0.2n
meas tran sample find v(comp) at=$&edge
if sample > $threshold
  echo "error: comp is seen high at the edge with the pixel above its trip"
  quit 1
end
let gap = $missed - $seen
while gap > 100u
  let pixel = ($seen + $missed)/2
  set pixel = "$&pixel"
  alter vpixel dc = $pixel
  tran 0.1n $sample_end 0 0.2n
  meas tran sample find v(comp) at=$&edge
  if sample > $threshold
    set seen = $pixel
  else
    set missed = $pixel
  end
  let gap = $missed - $seen
end
let overdrive_mv = ($trip - $seen)*1000
set overdrive_mv = "$&overdrive_mv"
print overdrive_mv

* Hold a decision that comes just in time, and follow the held level from
* 2 ns after hold_l rises to the start of the fine phase. Repeat with 32 mV
* of overdrive, where the comparator has settled before the hold opens, so
* that the sampler's own drift can be told from the comparator's kick.
foreach run 0 1
  if $run = 0
    alter vpixel dc = $seen
  else
    let pixel = $trip - 0.032
    alter vpixel dc = $&pixel
  end
  tran 0.1n $&fine_start 0 0.2n
  meas tran sample find v(comp) at=$&edge
  if sample < $threshold
    echo "error: comp is not seen high at the edge before the hold"
    quit 1
  end
  meas tran opened when v(hold_l)=$threshold rise=1
  let settled = opened + 2n
  meas tran reference find v(xcol.hold) at=$&settled
  meas tran highest max v(xcol.hold) from=$&settled to=$&fine_start
  meas tran lowest min v(xcol.hold) from=$&settled to=$&fine_start
  let change_mv = (highest - reference)*1000
  if reference - lowest > highest - reference
    let change_mv = (reference - lowest)*1000
  end
  if $run = 0
    let kick_mv = change_mv
    print kick_mv
  else
    let early_kick_mv = change_mv
    print early_kick_mv
  end
end

* A late decision holds the next step, 32 mV above this one.
let fine_margin_mv = 53 - (32 + $overdrive_mv)
print fine_margin_mv
.endc
.end
