* Boundary bench control

.csparam logic_supply={vddl}
.csparam trim_code={trim_code}
.csparam characterise={characterise}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let half = logic_supply/2

* Static trips, and with characterise the fine table and the trip noise
.include benches/characterise_control.inc

* Forced holds at the run's code, the middle pair first. A largest step of
* 1 ns moved the boundary errors by at most 0.03 LSB against 0.5 ns, at about
* two thirds of the run time. With 7 mV of offset the hold at k + 1 of a
* pixel 14 mV below step k left the fine range, so the pixel moves by the
* offset.
alter vpixel_shift dc = $pixel_shift
alter vmode dc = 0
alter gservo gain = 0
alter vcode dc = $&trim_code
tran 0.1n $&tend 0 1n
echo "period $&period" > plan.txt
let index = 0
while index < conversions
  let pair = floor(index/2)
  let step = step_middle + (index - 2*pair)
  let level = level_middle
  if pair = 1
    let step = step_bottom + (index - 2*pair)
    let level = level_bottom
  end
  if pair = 2
    let step = step_top + (index - 2*pair)
    let level = level_top
  end
  let fine_start = first + index*span + 32*period + ramp_delay
  let level = level + $pixel_shift
  let fine_end = first + (index + 1)*span
  echo "hold $&step $&level $&fine_start $&fine_end" >> plan.txt
  let index = index + 1
end
wrdata trips.txt v(comp) v(xcol.hold)
.endc
