* Boundary holds

* Three pairs of forced holds at k and k + 1, the middle pair first. Only
* sources go in this file, so that every deck of the column draws the same
* mismatch from boundary_circuit.inc.
vhold hold_logic 0 pwl(
+ 0 0
+ {hold_on(0, step_middle)} 0 {hold_on(0, step_middle) + 200p} {vddl}
+ {hold_off(0)} {vddl} {hold_off(0) + 200p} 0
+ {hold_on(1, step_middle + 1)} 0 {hold_on(1, step_middle + 1) + 200p} {vddl}
+ {hold_off(1)} {vddl} {hold_off(1) + 200p} 0
+ {hold_on(2, step_bottom)} 0 {hold_on(2, step_bottom) + 200p} {vddl}
+ {hold_off(2)} {vddl} {hold_off(2) + 200p} 0
+ {hold_on(3, step_bottom + 1)} 0 {hold_on(3, step_bottom + 1) + 200p} {vddl}
+ {hold_off(3)} {vddl} {hold_off(3) + 200p} 0
+ {hold_on(4, step_top)} 0 {hold_on(4, step_top) + 200p} {vddl}
+ {hold_off(4)} {vddl} {hold_off(4) + 200p} 0
+ {hold_on(5, step_top + 1)} 0 {hold_on(5, step_top + 1) + 200p} {vddl}
+ {hold_off(5)} {vddl} {hold_off(5) + 200p} 0
+ )

* Pixel source follower, 2 kOhm output. Each level is set 1 ns after its
* pair's first edge, and the static mode holds the middle level. The source
* resistors are noiseless, so .noise holds the column's own noise.
vpixel pixel_source 0 dc {level_middle} ac 1 pwl(
+ 0 {level_middle}
+ {first + 2*span + 1n} {level_middle} {first + 2*span + 3n} {level_bottom}
+ {first + 4*span + 1n} {level_bottom} {first + 4*span + 3n} {level_top}
+ )
