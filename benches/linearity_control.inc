* Linearity characterisation control

.csparam logic_supply={vddl}
.csparam trim_code={trim_code}
.csparam characterise={characterise}
.csparam below={below}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let half = logic_supply/2

* Static trips, fine table and trip noise, as the boundary bench takes them
.include benches/characterise_control.inc

* Hold every step twice after a lead conversion, as the deck's hold schedule
* does: hold 2k (conversion 2k + 1) is at step k with the pixel below step
* k - 1, and hold 2k + 1 with the pixel below step k. The pixel moves by the
* comparator's offset.
alter vpixel_shift dc = $pixel_shift
alter vmode dc = 0
alter gservo gain = 0
alter vcode dc = $&trim_code
tran 0.1n $&tend 0 1n
echo "period $&period" > plan.txt
let index = 1
while index < conversions
  let entry = index - 1
  let step = floor(entry/2)
  let level = 0.53 + 0.032*step - below + $pixel_shift
  if entry - 2*step = 0
    let level = level - 0.032
  end
  let fine_start = first + index*span + 32*period + ramp_delay
  let fine_end = first + (index + 1)*span
  echo "hold $&step $&level $&fine_start $&fine_end" >> plan.txt
  let index = index + 1
end
wrdata trips.txt v(comp) v(xcol.hold)
.endc
