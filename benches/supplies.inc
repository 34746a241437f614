* Column supplies, bias pins and ramps

* supplies and reference
vvdda vdda 0 {vdd}
vvss vss 0 0
vvddl vddl 0 {vddl}
iiref vdda iref 5u
vvref vref_source 0 1.0
rvref vref_source vref 1k

* static bias trim, code 16
vbt0 bt0 0 0
vbt1 bt1 0 0
vbt2 bt2 0 0
vbt3 bt3 0 0
vbt4 bt4 0 {vddl}

* ramps through their 1 kOhm source impedance
.func cycle(t) {t/period - 96*floor(t/span)}
.func stair(c) {c < 1 ? 31*(1 - min(1, c/0.02)) : min(31, floor(c) - 1 + min(1, (c - floor(c))/0.02))}
.func fall(c) {c < 0.02 ? -0.05472*(1 - c/0.02) : (c < 32 ? 0 : 0.008*min(1, (c - 32)/0.02) - 0.00098*(c - 32))}
bcoarse coarse_source 0 v = 0.53 + 0.032*stair(cycle(max(time - first, 0)))
rcoarse coarse_source ramp_coarse 1k
bfine fine_source 0 v = 1.0 + fall(cycle(max(time - first, 0)))
rfine fine_source ramp_fine 1k
