* Common-source second stage

.subckt cs_stage vdda vss vddl out1 pbias out2
xamp drain out1 vss vss sg13_hv_nmos w=4u l=1u ng=2        ; half the comparator mirror device, so 10 uA at its Vgs

* Cascode on VDDL, so that xamp's drain stays below 0.5 V. Without it out2 at
* VDDA put 3.24 V across xamp's gate and drain at 3.3 V. The gate stays off
* vmid, which biases the sampler's shifter cascodes, so that out2's full swing
* does not couple into it.
xcascode out2 vddl drain vss sg13_hv_nmos w=8u l=1u ng=2   ; twice xamp, its Vgs leaves xamp about 0.15 V at VDDL = 1.08 V

* Cascode the load, so that out2's swing stays off the load's drain. The
* load's gate-drain capacitance otherwise kicked pbias by 19 mV at each
* decision, and the coarse tail, which hangs on pbias, pulled the held level
* down by 3.8 mV as pbias recovered over the next 100 ns.
xload load pbias vdda vdda sg13_hv_pmos w=16u l=2u ng=2    ; two pbias units, 10 uA
xload_cascode out2 vddl load vdda sg13_hv_pmos w=2u l=1u   ; small, little drain capacitance on out2

* Clamp out2 one PMOS Vgs above VDDL. A coarse decision then starts out2 from
* about 2 V rather than from VDDA, which shortens its fall to the
* down-shifter's threshold. The clamp takes the load current while comp is
* low, which is why the stage runs at 7.5 uA.
xclamp out2 vddl vss out2 sg13_hv_pmos w=1u l=1u           ; own well on out2, so the clamp level has no body effect
.ends cs_stage
