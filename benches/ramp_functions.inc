* Staircase and fine ramp against the conversion cycle

* Step both ramps 5 ns after the rising clock edge. The controller samples
* comp on the rising edge, and the sampler opens within about 1 ns of it, so
* the staircase must not move before then.
.param ramp_delay=5n

.func cycle(t) {(t - ramp_delay)/period - 96*floor((t - ramp_delay)/span)}
.func stair(c) {c < 1 ? 31*(1 - min(1, c/0.02)) : min(31, floor(c) - 1 + min(1, (c - floor(c))/0.02))}
.func fall(c) {c < 0.02 ? -0.05472*(1 - c/0.02) : (c < 32 ? 0 : 0.008*min(1, (c - 32)/0.02) - 0.00098*(c - 32))}
