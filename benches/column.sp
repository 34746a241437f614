Column converter, digital CDS at 5, 50 and 95 percent of full scale

.include analog/column.spice
.include benches/controller.inc
.model controller_model d_cosim simulation="$ROOT/build/cosim/column_controller_cosim.so" delay=100p

* conversion timing
.param period=25n
.param first=200n
.param span={96*period}
.param tend={first + 15*span + 3*period}

* pixel levels: one reset, then four signals a quarter LSB apart
.param reset=1.470
.param signal_low=1.420
.param signal_mid=0.970
.param signal_high=0.520
.param dither=0.25m
.csparam reset={reset}
.csparam signal_low={signal_low}
.csparam signal_mid={signal_mid}
.csparam signal_high={signal_high}
.csparam dither={dither}
.csparam first={first}
.csparam tend={tend}
.csparam supply={vdd}

* conversion starts, a reset level every fifth
vstart start 0 pulse(0 {vddl} {first - period/2} 200p 200p {period - 0.4n} {span})
vsample_reset sample_reset 0 pulse(0 {vddl} {first - period/2} 200p 200p {period - 0.4n} {5*span})

* pixel source follower, 2 kOhm output; levels change 1 ns after a conversion's first edge
vpixel pixel_source 0 pwl(
+ 0 {reset}
+ {first + 1*span + 1n} {reset}           {first + 1*span + 3n} {signal_low}
+ {first + 2*span + 1n} {signal_low}      {first + 2*span + 3n} {signal_low - dither}
+ {first + 3*span + 1n} {signal_low - dither}    {first + 3*span + 3n} {signal_low - 2*dither}
+ {first + 4*span + 1n} {signal_low - 2*dither}  {first + 4*span + 3n} {signal_low - 3*dither}
+ {first + 5*span + 1n} {signal_low - 3*dither}  {first + 5*span + 3n} {reset}
+ {first + 6*span + 1n} {reset}           {first + 6*span + 3n} {signal_mid}
+ {first + 7*span + 1n} {signal_mid}      {first + 7*span + 3n} {signal_mid - dither}
+ {first + 8*span + 1n} {signal_mid - dither}    {first + 8*span + 3n} {signal_mid - 2*dither}
+ {first + 9*span + 1n} {signal_mid - 2*dither}  {first + 9*span + 3n} {signal_mid - 3*dither}
+ {first + 10*span + 1n} {signal_mid - 3*dither} {first + 10*span + 3n} {reset}
+ {first + 11*span + 1n} {reset}          {first + 11*span + 3n} {signal_high}
+ {first + 12*span + 1n} {signal_high}    {first + 12*span + 3n} {signal_high - dither}
+ {first + 13*span + 1n} {signal_high - dither}   {first + 13*span + 3n} {signal_high - 2*dither}
+ {first + 14*span + 1n} {signal_high - 2*dither} {first + 14*span + 3n} {signal_high - 3*dither}
+ )
rpixel pixel_source pix 2k

* column, controller, ramps and supplies
.include benches/column_fixture.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n $&tend 0 1n

* write the plan
echo "reset $&reset" > column_plan.txt
echo "signal $&signal_low" >> column_plan.txt
let level = signal_low - dither
echo "signal $&level" >> column_plan.txt
let level = signal_low - 2*dither
echo "signal $&level" >> column_plan.txt
let level = signal_low - 3*dither
echo "signal $&level" >> column_plan.txt
echo "reset $&reset" >> column_plan.txt
echo "signal $&signal_mid" >> column_plan.txt
let level = signal_mid - dither
echo "signal $&level" >> column_plan.txt
let level = signal_mid - 2*dither
echo "signal $&level" >> column_plan.txt
let level = signal_mid - 3*dither
echo "signal $&level" >> column_plan.txt
echo "reset $&reset" >> column_plan.txt
echo "signal $&signal_high" >> column_plan.txt
let level = signal_high - dither
echo "signal $&level" >> column_plan.txt
let level = signal_high - 2*dither
echo "signal $&level" >> column_plan.txt
let level = signal_high - 3*dither
echo "signal $&level" >> column_plan.txt

* write the codes
wrdata column_codes.txt v(valid) v(code_0) v(code_1) v(code_2) v(code_3) v(code_4) v(code_5) v(code_6) v(code_7) v(code_8) v(code_9) v(cds_0) v(cds_1) v(cds_2) v(cds_3) v(cds_4) v(cds_5) v(cds_6) v(cds_7) v(cds_8) v(cds_9)

* VDDA power over the conversions
meas tran vdda_current avg i(vvdda) from=$&first to=$&tend
let power_uw = -vdda_current*supply*1e6
echo "power_uw = $&power_uw"
.endc

* largest gate-oxide voltage of any thick-oxide device, after the run
.include $ROOT/build/column_oxide.inc

.end
