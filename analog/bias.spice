* Bias generator

.subckt bias vdda vss vddl iref bt0 bt1 bt2 bt3 bt4 tail_coarse pbias nbias vmid

* reference diode, 64 trim units
xref iref iref ref_source vss sg13_hv_nmos w=32u l=8u ng=64        ; 64 trim units of 0.5u x 8u, about 78 nA each
xref_switch ref_source vddl vss vss sg13_lv_nmos w=19.2u l=0.13u ng=64  ; always on, copies the drop of the trim switches

* Trimmed copy of the reference. The output is (48 + code) units over 64, so
* code 16 gives the reference current and codes 0 and 31 give 0.75 and 1.23 of it.
* Each leg has an lv switch scaled with its units, so every unit sees the same
* source drop as the reference diode.
xfixed pbias iref fixed_source vss sg13_hv_nmos w=24u l=8u ng=48        ; 48 units, the 0.75 floor of the range
xfixed_switch fixed_source vddl vss vss sg13_lv_nmos w=14.4u l=0.13u ng=48  ; always on, 0.3u a unit
xbit0 pbias iref bit0_source vss sg13_hv_nmos w=0.5u l=8u               ; one unit
xbit0_switch bit0_source bt0 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; 0.3u a unit, same drop as the reference
xbit1 pbias iref bit1_source vss sg13_hv_nmos w=1u l=8u ng=2            ; two units
xbit1_switch bit1_source bt1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2  ; 0.3u a unit, same drop as the reference
xbit2 pbias iref bit2_source vss sg13_hv_nmos w=2u l=8u ng=4            ; four units
xbit2_switch bit2_source bt2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=4  ; 0.3u a unit, same drop as the reference
xbit3 pbias iref bit3_source vss sg13_hv_nmos w=4u l=8u ng=8            ; eight units
xbit3_switch bit3_source bt3 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=8  ; 0.3u a unit, same drop as the reference
xbit4 pbias iref bit4_source vss sg13_hv_nmos w=8u l=8u ng=16           ; sixteen units
xbit4_switch bit4_source bt4 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16  ; 0.3u a unit, same drop as the reference

* pbias diode
xpdiode pbias pbias vdda vdda sg13_hv_pmos w=8u l=2u   ; the 5 uA PMOS unit, takes the trimmed copy

* Unfed nbias diode. The trim DAC makes its own unit bias and nothing draws
* on nbias, so the diode gets no feed, which saves 2.5 uA for the clamped
* second stage.
xndiode nbias nbias vss vss sg13_hv_nmos w=1u l=2u  ; holds the unused port near ground

* coarse tail, four units
xtail1 tail_coarse pbias vdda vdda sg13_hv_pmos w=8u l=2u  ; unit of four, 20 uA; L = 2u holds the current within 1% over 1.7 to 2.7 V
xtail2 tail_coarse pbias vdda vdda sg13_hv_pmos w=8u l=2u  ; unit of four
xtail3 tail_coarse pbias vdda vdda sg13_hv_pmos w=8u l=2u  ; unit of four
xtail4 tail_coarse pbias vdda vdda sg13_hv_pmos w=8u l=2u  ; unit of four

* mid-rail divider
xmid_upper vdda vmid vmid vdda sg13_hv_pmos w=0.5u l=10u  ; each in its own well, so the halves match at every corner; long L keeps it below 1 uA
xmid_lower vmid vss vss vmid sg13_hv_pmos w=0.5u l=10u    ; same as the upper half
.ends bias
