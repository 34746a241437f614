* Staircase and fine ramp against the conversion cycle

.func cycle(t) {t/period - 96*floor(t/span)}
.func stair(c) {c < 1 ? 31*(1 - min(1, c/0.02)) : min(31, floor(c) - 1 + min(1, (c - floor(c))/0.02))}
.func fall(c) {c < 0.02 ? -0.05472*(1 - c/0.02) : (c < 32 ? 0 : 0.008*min(1, (c - 32)/0.02) - 0.00098*(c - 32))}
