* Two-level netlist for the oxide probe generator

.subckt inner a b vss
xn a b vss vss sg13_hv_nmos w=1u l=1u
xp a b a a sg13_lv_pmos w=1u l=1u
.ends inner

.subckt outer vdd in out vss
xi1 out in vss inner
xp out in vdd vdd sg13_hv_pmos w=2u l=1u  ; inline comment
xr out vss vss rhigh w=0.5u l=10u
.ends outer
