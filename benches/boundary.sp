Column converter, coarse-to-fine boundary from forced holds

.include analog/column.spice

* conversion timing
.param period=25n
.param first=200n
.param span={96*period}
.param tend={first + 6*span + 3*period}

* three boundaries, each with the pixel 14 mV below step k and the hold forced at k and k+1
.param step_bottom=1
.param step_middle=14
.param step_top=29
.param level_bottom={0.53 + 0.032*step_bottom - 0.014}
.param level_middle={0.53 + 0.032*step_middle - 0.014}
.param level_top={0.53 + 0.032*step_top - 0.014}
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

* column supplies, bias pins and ramps
.include benches/supplies.inc

* trim code 32 until the calibration search exists
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vddl}

* forced hold: asserted on the falling edge of cycle k, released on that of cycle 95
.func hold_on(n, k) {first + n*span + (k + 0.5)*period}
.func hold_off(n) {first + n*span + 95.5*period}
vhold hold_logic 0 pwl(
+ 0 0
+ {hold_on(0, step_bottom)} 0 {hold_on(0, step_bottom) + 200p} {vddl}
+ {hold_off(0)} {vddl} {hold_off(0) + 200p} 0
+ {hold_on(1, step_bottom + 1)} 0 {hold_on(1, step_bottom + 1) + 200p} {vddl}
+ {hold_off(1)} {vddl} {hold_off(1) + 200p} 0
+ {hold_on(2, step_middle)} 0 {hold_on(2, step_middle) + 200p} {vddl}
+ {hold_off(2)} {vddl} {hold_off(2) + 200p} 0
+ {hold_on(3, step_middle + 1)} 0 {hold_on(3, step_middle + 1) + 200p} {vddl}
+ {hold_off(3)} {vddl} {hold_off(3) + 200p} 0
+ {hold_on(4, step_top)} 0 {hold_on(4, step_top) + 200p} {vddl}
+ {hold_off(4)} {vddl} {hold_off(4) + 200p} 0
+ {hold_on(5, step_top + 1)} 0 {hold_on(5, step_top + 1) + 200p} {vddl}
+ {hold_off(5)} {vddl} {hold_off(5) + 200p} 0
+ )
xbuffer_hold vddl vss hold_logic hold_l drive_buffer

* pixel source follower, 2 kOhm output; each level is set 4 ns before its pair starts
vpixel pixel_source 0 pwl(
+ 0 {level_bottom}
+ {first + 2*span - 4n} {level_bottom} {first + 2*span - 2n} {level_middle}
+ {first + 4*span - 4n} {level_middle} {first + 4*span - 2n} {level_top}
+ )
rpixel pixel_source pix 2k

* column, comparator output loaded by the controller input
xcol vdda vss vddl pix ramp_coarse ramp_fine vref iref
+ hold_l t0 t1 t2 t3 t4 t5 bt0 bt1 bt2 bt3 bt4 comp column
ccomp comp vss 5f

.save v(comp)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n $&tend 0 0.5n

* write the plan
echo "period $&period" > boundary_plan.txt
let index = 0
while index < 6
  let pair = floor(index/2)
  let step = step_bottom + (index - 2*pair)
  let level = level_bottom
  if pair = 1
    let step = step_middle + (index - 2*pair)
    let level = level_middle
  end
  if pair = 2
    let step = step_top + (index - 2*pair)
    let level = level_top
  end
  let fine_start = first + index*span + 32*period
  let fine_end = first + (index + 1)*span
  echo "hold $&step $&level $&fine_start $&fine_end" >> boundary_plan.txt
  let index = index + 1
end

* write the comparator output
wrdata boundary_trips.txt v(comp)
.endc

.end
