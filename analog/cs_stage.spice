* Common-source second stage

.subckt cs_stage vdda vss out1 pbias vmid out2
xamp drain out1 vss vss sg13_hv_nmos w=4u l=1u ng=2        ; half the comparator mirror device, so 10 uA at its Vgs

* Cascode on vmid, so that xamp's drain stays below 1 V. Without it out2 at
* VDDA put 3.24 V across xamp's gate and drain at 3.3 V.
xcascode out2 vmid drain vss sg13_hv_nmos w=4u l=1u ng=2   ; same as xamp, 10 uA at a Vgs of about 0.85 V

xload out2 pbias vdda vdda sg13_hv_pmos w=16u l=2u ng=2    ; two pbias units, 10 uA; fingers share the drain to cut the load on out2
.ends cs_stage
