* Calibrating column controller in d_cosim
*
* The deck itself must carry the model line, with $ROOT in its own text:
* .model calibration_model d_cosim simulation="$ROOT/build/cosim_calibration/column_calibration_cosim.so" delay=100p
*
* hold_l and trim0..5 leave at 0/vddl for the sg13_lv buffers, dither_0..3
* at 0/1 V for the bench's pixel source. The event nodes d_* inside are
* printed with eprint for measurement.

.subckt calibration_controller clk rst_n start sample_reset cal comp
+ trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5
+ hold_l trim0 trim1 trim2 trim3 trim4 trim5 dither_0 dither_1 dither_2 dither_3
+ params: vddl=1.2

* logic inputs
a_inputs [clk rst_n start sample_reset cal comp trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5]
+ [d_clk d_rst_n d_start d_sample_reset d_cal d_comp d_trim_in0 d_trim_in1 d_trim_in2 d_trim_in3 d_trim_in4 d_trim_in5]
+ input_bridge
.model input_bridge adc_bridge (in_low={vddl/2} in_high={vddl/2} rise_delay=100p fall_delay=100p)

* controller core
* d_cosim maps the first pin of each vector to its most significant bit.
a_core [d_trim_in5 d_trim_in4 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0 d_comp d_cal d_sample_reset d_start d_rst_n d_clk]
+ [d_code_9 d_code_8 d_code_7 d_code_6 d_code_5 d_code_4 d_code_3 d_code_2 d_code_1 d_code_0
+ d_dither_3 d_dither_2 d_dither_1 d_dither_0 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_cal_error d_cal_busy d_valid d_hold_l]
+ calibration_model

* drive outputs
a_drive [d_hold_l d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5]
+ [hold_l trim0 trim1 trim2 trim3 trim4 trim5] drive_bridge
.model drive_bridge dac_bridge (out_low=0 out_high={vddl} out_undef={vddl/2}
+ input_load=1e-15 t_rise=100p t_fall=100p)

* dither to the bench's pixel source
a_dither [d_dither_0 d_dither_1 d_dither_2 d_dither_3] [dither_0 dither_1 dither_2 dither_3] dither_bridge
.model dither_bridge dac_bridge (out_low=0 out_high=1 out_undef=0.5
+ input_load=1e-15 t_rise=100p t_fall=100p)

.ends calibration_controller
