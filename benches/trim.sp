* Fine tail trim sweep

* supplies, reference and bias trim at code 16
vvdda vdda 0 {vdd}
vvss vss 0 0
vvddl vddl 0 {vddl}
iiref vdda iref 5u
vbt0 bt0 0 0
vbt1 bt1 0 0
vbt2 bt2 0 0
vbt3 bt3 0 0
vbt4 bt4 0 {vddl}

* trim code pins
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0

* blocks
xbias vdda vss vddl iref bt0 bt1 bt2 bt3 bt4 tail_coarse pbias nbias vmid bias
xtrim vdda vss vddl t0 t1 t2 t3 t4 t5 nbias pbias tail_fine trim_dac

* comparator and second stage at balance, the fine tail through the ammeter
vsense tail_fine comparator_tail 0
xcomparator vdda vss pix hold fine vref tail_coarse comparator_tail out1 comparator
xcs vdda vss vddl out1 pbias out2 cs_stage
vpix pix_source 0 1.0
rpix pix_source pix 2k
vhold hold_source 0 1.0
rhold hold_source hold 1k
vfine fine_source 0 1.0
rfine fine_source fine 1k
vvref vref_source 0 1.0
rvref vref_source vref 1k

.control
set num_threads=1
op
let logic = v(vddl)
setplot const
let logic = op1.logic
let current = vector(64)
let code = 0

* sweep every code
while code < 64
  let rest = const.code
  let b0 = rest - 2*floor(rest/2)
  let b1 = floor(rest/2) - 2*floor(rest/4)
  let b2 = floor(rest/4) - 2*floor(rest/8)
  let b3 = floor(rest/8) - 2*floor(rest/16)
  let b4 = floor(rest/16) - 2*floor(rest/32)
  let b5 = floor(rest/32) - 2*floor(rest/64)
  alter vt0 dc = b0*const.logic
  alter vt1 dc = b1*const.logic
  alter vt2 dc = b2*const.logic
  alter vt3 dc = b3*const.logic
  alter vt4 dc = b4*const.logic
  alter vt5 dc = b5*const.logic
  op
  let const.current[const.code] = i(vsense)
  let now_ua = i(vsense)*1e6
  let now_v = v(tail_fine)
  let now_code = const.code
  echo "code $&now_code: tail_fine $&now_ua uA at $&now_v V"
  let const.code = const.code + 1
end
setplot const

* nominal is the mean of codes 31 and 32
let nominal = (current[31] + current[32])/2
if nominal < 1e-6
  echo "error: fine tail current missing"
  quit 1
end

* code steps
let nonmonotonic = 0
let step_max = -1
let step_min = 1
let code = 1
while code < 64
  let step = (current[code] - current[code - 1])/nominal
  if step <= 0
    let nonmonotonic = nonmonotonic + 1
  end
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let code = code + 1
end

* figures
let nominal_ua = nominal*1e6
let tail_low_ratio = current[0]/nominal
let tail_high_ratio = current[63]/nominal
let step_max_pct = step_max*100
let step_min_pct = step_min*100
echo "nominal_ua = $&nominal_ua"
echo "tail_low_ratio = $&tail_low_ratio"
echo "tail_high_ratio = $&tail_high_ratio"
echo "nonmonotonic = $&nonmonotonic"
echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"
.endc
.end
