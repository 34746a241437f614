Column converter, codes across a coarse step boundary

.include analog/column.spice
.include benches/controller.inc
.model controller_model d_cosim simulation="$ROOT/build/cosim/column_controller_cosim.so" delay=100p

* conversion timing
.param period=25n
.param first=200n
.param span={96*period}
.param count=12
.param tend={first + count*span + 3*period}

* Pixel levels from 8.5 to 3 mV below step 14 (0.978 V), half an LSB apart.
* The comparator needs 4 to 7 mV of overdrive beyond its offset to decide
* within the 20 ns from the step to the sampling edge, so the decision
* between holding step 14 and step 15 falls in this window rather than at
* step 14 itself.
.param seam_low=0.9695
.param seam_step=0.5m
.csparam seam_low={seam_low}
.csparam seam_step={seam_step}
.csparam count={count}
.csparam tend={tend}

* conversion starts, signal levels only
vstart start 0 pulse(0 {vddl} {first - period/2} 200p 200p {period - 0.4n} {span})
vsample_reset sample_reset 0 0

* Pixel source follower, 2 kOhm output. Each level is set 1 ns after its
* conversion's first edge, which takes the previous conversion's last sample.
bpixel pixel_source 0 v = seam_low + seam_step*min(count - 1, floor(max(time - first - 1n, 0)/span))
rpixel pixel_source pix 2k

* column, controller, ramps and supplies
.include benches/column_fixture.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n $&tend 0 1n

* write the plan
echo "signal $&seam_low" > seam_plan.txt
let index = 1
while index < count
  let level = seam_low + index*seam_step
  echo "signal $&level" >> seam_plan.txt
  let index = index + 1
end

* write the codes
wrdata seam_codes.txt v(valid) v(code_0) v(code_1) v(code_2) v(code_3) v(code_4) v(code_5) v(code_6) v(code_7) v(code_8) v(code_9)
.endc

.end
