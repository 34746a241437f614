Comparator delay at the fine-ramp slope

.include $ROOT/analog/column.spice

* static trip point, the tracked level 16 mV above the pixel
.param pixel=1.000
.param level=1.016
.param reference=1.000
.param start=300n
.param slope=39.2k
.csparam logic={vddl}
.csparam start={start}
.csparam expected={reference - level + pixel}

* supplies and reference current
vvdda vdda 0 {vdd}
vvss vss 0 0
vvddl vddl 0 {vddl}
iiref vdda iref 5u

* bias trim code 16, fine trim code 32, sampler tracking
vbt0 bt0 0 0
vbt1 bt1 0 0
vbt2 bt2 0 0
vbt3 bt3 0 0
vbt4 bt4 0 {vddl}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vddl}
vhold_l hold_l 0 0

* Keep the sampler tracking, so that the DC sweep and the transient see the
* same hold level. A held level would move the trip by the pedestal.
vpixel pixel_source 0 {pixel}
rpixel pixel_source pix 2k
vcoarse coarse_source 0 {level}
rcoarse coarse_source ramp_coarse 1k
vref vref_source 0 {reference}
rvref vref_source vref 1k

* fine ramp, resting at vref, then 8 mV up and falling
vfine fine_source 0 dc {reference} pwl(0 {reference} {start} {reference}
+ {start + 0.5n} {reference + 8m} {start + 1.5u} {reference + 8m - slope*(1.5u - 0.5n)})
rfine fine_source ramp_fine 1k

* column, comp loaded by a standard-cell input
xcolumn vdda vss vddl pix ramp_coarse ramp_fine vref iref
+ hold_l t0 t1 t2 t3 t4 t5 bt0 bt1 bt2 bt3 bt4 comp column
ccomp comp vss 5f

.control
set num_threads=1
let threshold = logic/2
set threshold = "$&threshold"
set start = "$&start"

* Find the static trip in one sweep down from well above it. A sweep that
* starts inside the keeper's hysteresis can land on the wrong side.
dc vfine 1.010 0.960 -10u
meas dc trip when v(comp)=$threshold fall=1
set trip = "$&trip"
echo "static trip of the fine input: $trip V"
if abs(trip - expected) > 5m
  echo "error: the static trip is more than 5 mV from the balance point"
  quit 1
end

* run the ramp through the trip and time the decision
tran 0.2n 1.3u 0 1n
meas tran crossing when v(ramp_fine)=$trip fall=1 from=$start
meas tran decision when v(comp)=$threshold fall=1 from=$start
let fine_ns = (decision - crossing)*1e9
print fine_ns

* keep the decision's waveforms for the datasheet
wrdata delay_waveforms.txt v(ramp_fine) v(comp)
.endc
.end
