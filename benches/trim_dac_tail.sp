* Trim DAC tail over every code

* supplies
vvdda vdda 0 {vdd}
vvss vss 0 0
vvddl vddl 0 {vddl}

* pbias from a PMOS unit diode carrying the column's 5 uA
xbias_diode pbias pbias vdda vdda sg13_hv_pmos w=8u l=2u
ibias pbias 0 5u

* nbias has no load inside the DAC, so it only needs a defined level
vnbias nbias 0 0.9

* Hold the tail at the fine pair's common source, which the column's trim
* sweep puts at 1.71 V (tt), 1.83 V (slow_cold) and 1.59 V (fast_hot)
vtail tail_hold 0 {tail_level}
vsense tail_fine tail_hold 0

* trim code pins
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0

xdut vdda vss vddl t0 t1 t2 t3 t4 t5 nbias pbias tail_fine trim_dac

.control
set num_threads=1
let current = vector(64)
let logic = 0
let code = 0
let bits = 0
op
let const.logic = v(vddl)

* sweep every code
while const.code < 64
  let const.bits = const.code
  alter vt0 dc = (const.bits - 2*floor(const.bits/2))*const.logic
  alter vt1 dc = (floor(const.bits/2) - 2*floor(const.bits/4))*const.logic
  alter vt2 dc = (floor(const.bits/4) - 2*floor(const.bits/8))*const.logic
  alter vt3 dc = (floor(const.bits/8) - 2*floor(const.bits/16))*const.logic
  alter vt4 dc = (floor(const.bits/16) - 2*floor(const.bits/32))*const.logic
  alter vt5 dc = (floor(const.bits/32) - 2*floor(const.bits/64))*const.logic

  * Drop the last plot first, so that a failed point reads no stale current
  destroy all
  op
  let const.current[const.code] = i(vsense)
  let now_ua = i(vsense)*1e6
  let now_code = const.code
  echo "code $&now_code: $&now_ua uA"
  let const.code = const.code + 1
end
setplot const

if current[0] < 1e-6
  echo "error: no tail current at code 0"
  quit 1
end

* count the steps that do not rise
let nonrising = 0
let smallest = current[1] - current[0]
let code = 1
while code < 64
  let step = current[code] - current[code - 1]
  if step <= 0
    let nonrising = nonrising + 1
  end
  if step < smallest
    let smallest = step
  end
  let code = code + 1
end

* figures
let smallest_na = smallest*1e9
let range_ua = (current[63] - current[0])*1e6
let code0_ua = current[0]*1e6
let code63_ua = current[63]*1e6
echo "nonrising_steps = $&nonrising"
echo "smallest_step_na = $&smallest_na"
echo "range_ua = $&range_ua"
echo "code0_ua = $&code0_ua"
echo "code63_ua = $&code63_ua"
.endc
.end
