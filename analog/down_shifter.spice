* Clamp down-shifter to VDDL

.subckt down_shifter vdda vddl vss out2 comp pbias
* clamp gate one Vgs above VDDL
xsource gate pbias vdda vdda sg13_hv_pmos w=3.2u l=2u  ; 0.4 of a pbias unit, 2 uA
xstack gate gate vddl vss sg13_hv_nmos w=8u l=2u       ; eight times the clamp's W/L, so the clamp barely conducts at VDDL

* clamp, keeper and inverter
xclamp out2 gate low vss sg13_hv_nmos w=0.5u l=1u      ; small, its gate cap loads out2; L above the rated 0.6 um
xkeeper low comp vddl vddl sg13_lv_pmos w=0.15u l=10u  ; weak, sinks the clamp's leakage and restores VDDL; at 2u it loaded out2 and gave up to 5 mV of hysteresis at the input
xinvp comp low vddl vddl sg13_lv_pmos w=0.84u l=0.13u  ; twice the NMOS width for equal edges
xinvn comp low vss vss sg13_lv_nmos w=0.42u l=0.13u    ; standard-cell size drive into the controller
.ends down_shifter
