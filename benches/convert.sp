Column converter, one reset and one signal conversion

.include analog/column.spice
.include benches/controller.inc
.model controller_model d_cosim simulation="$ROOT/build/cosim/column_controller_cosim.so" delay=100p

* conversion timing
.param period=25n
.param first=200n
.param span={96*period}
.param tend={first + 2*span + 3*period}

* pixel levels; set the signal with --at signal=VOLTS
.param reset=1.470
.param signal=0.970
.csparam reset={reset}
.csparam signal={signal}
.csparam tend={tend}

* one reset conversion, then one signal conversion
vstart start 0 pulse(0 {vddl} {first - period/2} 200p 200p {period - 0.4n} {span})
vsample_reset sample_reset 0 pulse(0 {vddl} {first - period/2} 200p 200p {period - 0.4n} {4*span})

* pixel source follower, 2 kOhm output
vpixel pixel_source 0 pwl(0 {reset} {first + span + 1n} {reset} {first + span + 3n} {signal})
rpixel pixel_source pix 2k

* column, controller, ramps and supplies
.include benches/column_fixture.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n $&tend 0 0.5n

* write the plan and the codes
echo "reset $&reset" > convert_plan.txt
echo "signal $&signal" >> convert_plan.txt
wrdata convert_codes.txt v(valid) v(code_0) v(code_1) v(code_2) v(code_3) v(code_4) v(code_5) v(code_6) v(code_7) v(code_8) v(code_9) v(cds_0) v(cds_1) v(cds_2) v(cds_3) v(cds_4) v(cds_5) v(cds_6) v(cds_7) v(cds_8) v(cds_9)
.endc

.end
