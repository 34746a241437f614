* Common-source second stage

.subckt cs_stage vdda vss vddl out1 pbias out2
xamp drain out1 vss vss sg13_hv_nmos w=4u l=1u ng=2        ; half the comparator mirror device, so 10 uA at its Vgs

* Cascode on VDDL, so that xamp's drain stays below 0.5 V. Without it out2 at
* VDDA put 3.24 V across xamp's gate and drain at 3.3 V. The gate stays off
* vmid, which biases the sampler's switch wells, so that out2's full swing
* does not couple into it.
xcascode out2 vddl drain vss sg13_hv_nmos w=8u l=1u ng=2   ; twice xamp, its Vgs leaves xamp about 0.15 V at VDDL = 1.08 V

xload out2 pbias vdda vdda sg13_hv_pmos w=16u l=2u ng=2    ; two pbias units, 10 uA; fingers share the drain to cut the load on out2
.ends cs_stage
