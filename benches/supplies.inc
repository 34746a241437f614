* Column supplies, bias pins and ramps

.include benches/power.inc
.include benches/ramp_functions.inc

* ramps through their 1 kOhm source impedance
bcoarse coarse_source 0 v = 0.53 + 0.032*stair(cycle(max(time - first, 0)))
rcoarse coarse_source ramp_coarse 1k
bfine fine_source 0 v = 1.0 + fall(cycle(max(time - first, 0)))
rfine fine_source ramp_fine 1k
