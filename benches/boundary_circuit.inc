* Column with forced holds and a fine-input servo

* The characterisation and the calibrated run each load this file, so both
* draw the same mismatch at a seed. Keep every kit device here, in this order.

.include benches/power.inc
.include benches/ramp_functions.inc

* A capacitance of 10 aF on every node, far below any node's own, lets the
* forced conversions pass the down-shifter's and sampler's fastest edges. At
* a few seeds and corners the transient otherwise stopped with a time step
* too small on VDDL's current.
.option cshunt=1e-17

* conversion timing
.param period=25n
.param first=200n
.param span={96*period}
.param tend={first + conversions*span + 3*period}

* Three boundaries, each with the pixel below step k by the driver's
* below and the hold forced at k and k+1. The middle one comes first, so
* that a run of two conversions serves the calibration alone.
.param step_bottom=1
.param step_middle=14
.param step_top=29
.param level_bottom={0.53 + 0.032*step_bottom - below}
.param level_middle={0.53 + 0.032*step_middle - below}
.param level_top={0.53 + 0.032*step_top - below}
.csparam step_bottom={step_bottom}
.csparam step_middle={step_middle}
.csparam step_top={step_top}
.csparam level_bottom={level_bottom}
.csparam level_middle={level_middle}
.csparam level_top={level_top}
.csparam first={first}
.csparam span={span}
.csparam period={period}
.csparam tend={tend}
.csparam conversions={conversions}
.csparam ramp_delay={ramp_delay}

* fine trim code from one source, so that a dc sweep can step every code
vcode code 0 {trim_code}
bt0 t0 0 v = {vddl}*digit(v(code), 1)
bt1 t1 0 v = {vddl}*digit(v(code), 2)
bt2 t2 0 v = {vddl}*digit(v(code), 4)
bt3 t3 0 v = {vddl}*digit(v(code), 8)
bt4 t4 0 v = {vddl}*digit(v(code), 16)
bt5 t5 0 v = {vddl}*digit(v(code), 32)

* Static mode (mode = 1) holds the coarse input at the middle level plus a
* residue and lets the servo set the fine input. The level has its own
* source, so that the pixel's AC drive in .noise does not reach the hold. Conversion mode (mode = 0) runs the
* staircase and the fine ramp.
vmode mode 0 0
vlevel level 0 {level_middle}
vresidue residue 0 0
bcoarse coarse_source 0 v = v(mode)*(v(level) + v(residue))
+ + (1 - v(mode))*(0.53 + 0.032*stair(cycle(max(time - first, 0))))
rcoarse coarse_source ramp_coarse 1k noisy=0
bfine fine_source 0 v = 1.0 + v(mode)*0.1*tanh(v(servo)/0.1)
+ + (1 - v(mode))*fall(cycle(max(time - first, 0)))
rfine fine_source ramp_fine 1k noisy=0

* Servo on out1, the comparator's first-stage output. At its target, the
* out1 level at which comp falls, the fine input sits exactly at the static
* trip. The loop has a DC gain near 1e5 and crosses over below 0.1 Hz, so it
* holds the operating point in .noise without shaping the band.
vtarget target 0 0
gservo servo 0 xcol.out1 target 1e-4
cservo servo 0 1
rservo servo 0 1e9 noisy=0
.nodeset v(servo)=0

* Forced hold: asserted on the rising edge that ends cycle k, released on
* the one that ends cycle 95. Each deck adds its own hold schedule (vhold)
* and pixel levels (vpixel, into pixel_source) after this file, such as the
* boundary pairs of boundary_holds.inc.
.func hold_on(n, k) {first + n*span + (k + 1)*period}
.func hold_off(n) {first + (n + 1)*span}
xbuffer_hold vddl vss hold_logic hold_l drive_buffer

* The control shifts the pixel by the comparator's own offset before the
* forced holds, so that the residues sit below and below + 32 mV above the
* comparator's trip whatever its offset.
vpixel_shift pixel_shifted pixel_source 0
rpixel pixel_shifted pix 2k noisy=0

* column, comparator output loaded by the controller input
xcol vdda vss vddl pix ramp_coarse ramp_fine vref iref
+ hold_l t0 t1 t2 t3 t4 t5 bt0 bt1 bt2 bt3 bt4 comp column
ccomp comp vss 5f
