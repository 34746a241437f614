Coarse pair transconductance over the held level

.include $ROOT/analog/cs_stage.spice

.csparam logic={vddl}

* supplies
vvdda vdda 0 {vdd}
vvss vss 0 0
vvddl vddl 0 {vddl}

* tails at the column's currents, fine tail at trim code 32
itail_coarse vdda tail_coarse 20u
itail_fine vdda tail_fine 20u

* CS load bias from one 5 uA pbias unit
xpdiode pbias pbias vdda vdda sg13_hv_pmos w=8u l=2u
ipbias pbias vss 5u

* inputs through the column's source impedances
vpixel pixel_source 0 1.0
rpixel pixel_source pix 2k
vhold hold_source 0 1.0
rhold hold_source hold 1k
vfine fine_source 0 1.0
rfine fine_source fine 1k
vvref vref_source 0 1.0
rvref vref_source vref 1k

* comparator into the CS stage, as in the column
xcomparator vdda vss pix hold fine vref tail_coarse tail_fine out1 comparator
xcs vdda vss vddl out1 pbias out2 cs_stage

* Clamp out1 through rclamp only while gm is taken. At 1 TOhm the clamp
* leaves out1 free for the trip search.
rclamp out1 clamp 1e12
vclamp clamp 0 0

.control
set num_threads=1
let threshold = logic/2
set threshold = "$&threshold"
let levels = vector(5)*0.25 + 0.5
let gm = vector(5)
let index = 0

* measure each held level
while index < 5
  let level = levels[index]
  let low = level - 20m
  let high = level + 20m
  set level = "$&level"
  set low = "$&low"
  set high = "$&high"
  alter vhold dc = $level
  alter rclamp = 1e12

  * find the trip, where out2 rises through the down-shifter's level
  dc vpixel $low $high 50u
  let trip = -1
  let out1_trip = -1
  meas dc trip when v(out2)=$threshold rise=1
  meas dc out1_trip find v(out1) when v(out2)=$threshold rise=1
  if trip < 0 | out1_trip < 0
    echo "error: no trip within 20 mV of the held level $level V"
    quit 1
  end
  set trip = "$&trip"
  set out1_trip = "$&out1_trip"

  * hold out1 at its trip level and take the current per volt of pix
  alter rclamp = 1
  alter vclamp dc = $out1_trip
  alter vpixel dc = $trip
  tf i(vclamp) vpixel
  let now_gm = -transfer_function*1e6

  * check that a rise of pix takes current away from out1
  if now_gm <= 0
    echo "error: out1 current rises with pix at the held level $level V"
    quit 1
  end
  let offset_mv = ($trip - $level)*1e3
  echo "held level $level V: trip at pix $trip V ($&offset_mv mV), out1 $out1_trip V, gm $&now_gm uS"
  let const.gm[const.index] = now_gm
  setplot const
  let index = index + 1
end

* spread over the levels against the mean
let gm_mean = mean(gm)
if gm_mean < 1
  echo "error: coarse pair gm missing"
  quit 1
end
let gm_spread_pct = (vecmax(gm) - vecmin(gm))/gm_mean*100
let gm_500mv_us = gm[0]
let gm_750mv_us = gm[1]
let gm_1000mv_us = gm[2]
let gm_1250mv_us = gm[3]
let gm_1500mv_us = gm[4]
print gm_500mv_us
print gm_750mv_us
print gm_1000mv_us
print gm_1250mv_us
print gm_1500mv_us
print gm_spread_pct
.endc
.end
