Column calibration from a cold start, with the controller co-simulated

* scripts/cosim_calibration.tcl sets level (the calibration level in V) and
* pairs (the wrapper's pairs a pass) ahead of this text.

.include analog/column.spice
.include benches/calibration_controller.inc
.include benches/ramp_functions.inc
.model calibration_model d_cosim simulation="$ROOT/build/cosim_calibration/column_calibration_cosim.so" delay=100p

* timing: power up, release reset between edges, then calibrate from the first frame
.param period=25n
.param span={96*period}
.param power_up=1u
.param reset_release={2u + period/2}
.param first=3u
.param conversions={1 + 14*pairs}
.param tend={first + conversions*span + 3*period}
.csparam tend={tend}

* trim code before calibration
.param trim_code=32
.func digit(c, weight) {floor((c + 0.5)/weight) - 2*floor((c + 0.5)/(2*weight))}

* supplies, reference and bias current, ramped from zero
vvdda vdda 0 pwl(0 0 {power_up} {vdd})
vvss vss 0 0
vvddl vddl 0 pwl(0 0 {power_up} {vddl})
iiref vdda iref pwl(0 0 {power_up} 5u)
vvref vref_source 0 pwl(0 0 {power_up} 1.0)
rvref vref_source vref 1k noisy=0

* static bias trim, code 16
vbt0 bt0 0 0
vbt1 bt1 0 0
vbt2 bt2 0 0
vbt3 bt3 0 0
vbt4 bt4 0 pwl(0 0 {power_up} {vddl})

* ramps through their 1 kOhm source impedance, scaled up with the supplies
bcoarse coarse_source 0 v = min(1, time/power_up)*(0.53 + 0.032*stair(cycle(max(time - first, 0))))
rcoarse coarse_source ramp_coarse 1k
bfine fine_source 0 v = min(1, time/power_up)*(1.0 + fall(cycle(max(time - first, 0))))
rfine fine_source ramp_fine 1k

* pixel source follower at the calibration level plus dither x 62.5 uV, 2 kOhm output
bpixel pixel_source 0 v = min(1, time/power_up)*level + 62.5u*(v(dither_0) + 2*v(dither_1) + 4*v(dither_2) + 8*v(dither_3))
rpixel pixel_source pix 2k

* clock, reset, and one cal pulse sampled by the edge at first
vclk clk 0 pulse(0 {vddl} 0 200p 200p 12.3n {period})
vrst rst_n 0 pwl(0 0 {reset_release} 0 {reset_release + 0.2n} {vddl})
vstart start 0 0
vsample_reset sample_reset 0 0
vcal cal 0 pwl(0 0 {first - period/2} 0 {first - period/2 + 0.2n} {vddl}
+ {first + period/2 - 0.4n} {vddl} {first + period/2 - 0.2n} 0)
vtrim_in0 trim_in0 0 {vddl*digit(trim_code, 1)}
vtrim_in1 trim_in1 0 {vddl*digit(trim_code, 2)}
vtrim_in2 trim_in2 0 {vddl*digit(trim_code, 4)}
vtrim_in3 trim_in3 0 {vddl*digit(trim_code, 8)}
vtrim_in4 trim_in4 0 {vddl*digit(trim_code, 16)}
vtrim_in5 trim_in5 0 {vddl*digit(trim_code, 32)}

* controller, co-simulated, outputs buffered into the column
xcontroller clk rst_n start sample_reset cal comp trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5
+ hold_logic trim_logic0 trim_logic1 trim_logic2 trim_logic3 trim_logic4 trim_logic5
+ dither_0 dither_1 dither_2 dither_3 calibration_controller vddl={vddl}
xbuffer_hold vddl vss hold_logic hold_l drive_buffer
xbuffer_trim0 vddl vss trim_logic0 t0 drive_buffer
xbuffer_trim1 vddl vss trim_logic1 t1 drive_buffer
xbuffer_trim2 vddl vss trim_logic2 t2 drive_buffer
xbuffer_trim3 vddl vss trim_logic3 t3 drive_buffer
xbuffer_trim4 vddl vss trim_logic4 t4 drive_buffer
xbuffer_trim5 vddl vss trim_logic5 t5 drive_buffer
ccomp comp vss 5f

* column
xcol vdda vss vddl pix ramp_coarse ramp_fine vref iref
+ hold_l t0 t1 t2 t3 t4 t5 bt0 bt1 bt2 bt3 bt4 comp column

* The figures come from the controller's event nodes, so one analog node is saved
.save v(comp)

.control
set num_threads=1
tran 0.1n $&tend 0 0.5n

* write the controller's outputs at every change
eprint xcontroller.d_valid xcontroller.d_cal_busy xcontroller.d_cal_error xcontroller.d_code_0 xcontroller.d_code_1 xcontroller.d_code_2 xcontroller.d_code_3 xcontroller.d_code_4 xcontroller.d_code_5 xcontroller.d_code_6 xcontroller.d_code_7 xcontroller.d_code_8 xcontroller.d_code_9 xcontroller.d_trim0 xcontroller.d_trim1 xcontroller.d_trim2 xcontroller.d_trim3 xcontroller.d_trim4 xcontroller.d_trim5 xcontroller.d_dither_0 xcontroller.d_dither_1 xcontroller.d_dither_2 xcontroller.d_dither_3 > calibration_events.txt
.endc

.end
