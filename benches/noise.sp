Comparator input-referred noise

* The figure is an estimate from .noise at the trip point, because ngspice
* has no periodic noise analysis.

.include $ROOT/analog/column.spice

.param pixel=1.000
.param reference=1.000
.csparam out2_target=0.9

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

* Source impedances are noiseless, so the figure holds the column's own
* noise and not that of the pixel, ramp and reference drivers.
vpixel pixel_source 0 dc {pixel} ac 1
rpixel pixel_source pix 2k noisy=0
vcoarse coarse_source 0 {pixel}
rcoarse coarse_source ramp_coarse 1k noisy=0
vref vref_source 0 {reference}
rvref vref_source vref 1k noisy=0
bfine fine_source 0 v = {reference} + 0.05*tanh(v(servo)/0.05)
rfine fine_source ramp_fine 1k noisy=0

* The servo holds out2 at 0.9 V, 0.3 V above the down-shifter's switching
* level, where comp is settled low and the cascoded CS stage is still in
* saturation at every corner. At the switching level itself the keeper's
* positive feedback would set the operating point. The first stage is then
* within about 1 mV of its trip. The loop crosses over below 0.1 Hz, far
* under the band, and the fine input is limited to 50 mV around vref so that
* the operating point cannot run away.
vtarget target 0 0.9
gservo 0 servo xcolumn.out2 target 1e-4
cservo servo 0 1
rservo servo 0 1e6 noisy=0
.nodeset v(servo)=0

* Start the operating point near the trip with the sampler's rail boost off,
* and give Newton more iterations than the default 100. Without these, gmin
* and source stepping failed at -40 C, and the transient fallback settled
* with the servo at its limit.
.nodeset v(xcolumn.out1)=0.82 v(xcolumn.out2)=0.9 v(xcolumn.xshift.low)=0.9 v(comp)=0
.nodeset v(xcolumn.xsampler.boost_gate)={vdd} v(xcolumn.xsampler.pulse_feed)={vdd}
.option itl1=1000

* column, comp loaded by a standard-cell input
xcolumn vdda vss vddl pix ramp_coarse ramp_fine vref iref
+ hold_l t0 t1 t2 t3 t4 t5 bt0 bt1 bt2 bt3 bt4 comp column
ccomp comp vss 5f

.control
set num_threads=1

* settle the servo
op
let offset_mv = (v(ramp_fine) - v(vref))*1000
let out2_v = v(xcolumn.out2)
print offset_mv out2_v
if abs(out2_v - out2_target) > 1m
  echo "error: the servo did not reach its target, out2 = $&out2_v V"
  quit 1
end

* measure the gain from the pixel to out2 at 1 kHz
ac lin 1 1k 1k
let gain = mag(v(xcolumn.out2))
print gain

* integrate the output noise from 1 kHz to 1 GHz and refer it by that gain
noise v(xcolumn.out2) vpixel dec 20 1k 1g
setplot noise2
let input_uv = onoise_total/ac1.gain*1e6
print input_uv

* keep the input-referred spectrum for the datasheet
setplot noise1
let input_density = onoise_spectrum/ac1.gain
wrdata noise_spectrum.txt input_density
.endc
.end
