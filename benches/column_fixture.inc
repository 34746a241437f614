* Column with its co-simulated controller

.include benches/supplies.inc

* clock and control
vclk clk 0 pulse(0 {vddl} 0 200p 200p 12.3n {period})
vrst rst_n 0 pwl(0 0 110n 0 110.2n {vddl})
vtrim_in0 trim_in0 0 {vddl*digit(trim_code, 1)}
vtrim_in1 trim_in1 0 {vddl*digit(trim_code, 2)}
vtrim_in2 trim_in2 0 {vddl*digit(trim_code, 4)}
vtrim_in3 trim_in3 0 {vddl*digit(trim_code, 8)}
vtrim_in4 trim_in4 0 {vddl*digit(trim_code, 16)}
vtrim_in5 trim_in5 0 {vddl*digit(trim_code, 32)}

* controller, co-simulated, outputs buffered into the column
xcontroller clk rst_n start sample_reset 0 comp trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5
+ hold_logic valid trim_logic0 trim_logic1 trim_logic2 trim_logic3 trim_logic4 trim_logic5
+ code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 code_9
+ cds_0 cds_1 cds_2 cds_3 cds_4 cds_5 cds_6 cds_7 cds_8 cds_9 controller vddl={vddl}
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

.save v(valid) v(code_0) v(code_1) v(code_2) v(code_3) v(code_4) v(code_5) v(code_6) v(code_7) v(code_8) v(code_9)
.save v(cds_0) v(cds_1) v(cds_2) v(cds_3) v(cds_4) v(cds_5) v(cds_6) v(cds_7) v(cds_8) v(cds_9)
.save i(vvdda)
