* Fine tail trim DAC

.subckt trim_dac vdda vss vddl t0 t1 t2 t3 t4 t5 nbias pbias tail_fine

* Local unit bias. A unit carries 79 nA (10 uA/63 before the fold doubles it),
* which no copy of nbias can give at the unit's L, so the units take their
* gate from a diode of the same geometry fed by one PMOS unit. nbias is not
* used here.
xfeed unit_gate pbias vdda vdda sg13_hv_pmos w=8u l=2u                 ; the 5 uA PMOS unit, split over the diode's 64 units
xunit_diode unit_gate unit_gate diode_source vss sg13_hv_nmos w=32u l=8u ng=64  ; one unit more than the array offsets the higher drain voltages of the feed and fold, with range margin
xdiode_switch diode_source vddl vss vss sg13_lv_nmos w=19.2u l=0.13u ng=64        ; always on, same drop as the group switches

* group 1
xunit1 fold unit_gate group0 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xswitch0 group0 t0 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; 0.3u a unit keeps the drop equal in every group

* group 2
xunit2 fold unit_gate group1 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit3 fold unit_gate group1 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xswitch1 group1 t1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2  ; 0.3u a unit keeps the drop equal in every group

* group 4
xunit4 fold unit_gate group2 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit5 fold unit_gate group2 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit6 fold unit_gate group2 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit7 fold unit_gate group2 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xswitch2 group2 t2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=4  ; 0.3u a unit keeps the drop equal in every group

* group 8
xunit8 fold unit_gate group3 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit9 fold unit_gate group3 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit10 fold unit_gate group3 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit11 fold unit_gate group3 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit12 fold unit_gate group3 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit13 fold unit_gate group3 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit14 fold unit_gate group3 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit15 fold unit_gate group3 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xswitch3 group3 t3 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=8  ; 0.3u a unit keeps the drop equal in every group

* group 16
xunit16 fold unit_gate group4 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit17 fold unit_gate group4 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit18 fold unit_gate group4 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit19 fold unit_gate group4 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit20 fold unit_gate group4 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit21 fold unit_gate group4 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit22 fold unit_gate group4 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit23 fold unit_gate group4 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit24 fold unit_gate group4 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit25 fold unit_gate group4 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit26 fold unit_gate group4 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit27 fold unit_gate group4 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit28 fold unit_gate group4 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit29 fold unit_gate group4 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit30 fold unit_gate group4 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit31 fold unit_gate group4 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xswitch4 group4 t4 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16  ; 0.3u a unit keeps the drop equal in every group

* group 32
xunit32 fold unit_gate group5 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit33 fold unit_gate group5 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit34 fold unit_gate group5 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit35 fold unit_gate group5 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit36 fold unit_gate group5 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit37 fold unit_gate group5 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit38 fold unit_gate group5 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit39 fold unit_gate group5 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit40 fold unit_gate group5 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit41 fold unit_gate group5 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit42 fold unit_gate group5 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit43 fold unit_gate group5 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit44 fold unit_gate group5 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit45 fold unit_gate group5 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit46 fold unit_gate group5 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit47 fold unit_gate group5 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit48 fold unit_gate group5 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit49 fold unit_gate group5 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit50 fold unit_gate group5 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit51 fold unit_gate group5 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit52 fold unit_gate group5 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit53 fold unit_gate group5 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit54 fold unit_gate group5 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit55 fold unit_gate group5 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit56 fold unit_gate group5 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit57 fold unit_gate group5 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit58 fold unit_gate group5 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit59 fold unit_gate group5 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit60 fold unit_gate group5 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit61 fold unit_gate group5 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit62 fold unit_gate group5 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xunit63 fold unit_gate group5 vss sg13_hv_nmos w=0.5u l=8u  ; unit, own mismatch draw
xswitch5 group5 t5 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=32  ; 0.3u a unit keeps the drop equal in every group

* array dummy
xdummy vss vss vss vss sg13_hv_nmos w=0.5u l=8u  ; fills the 8 x 8 common-centroid array

* fold into the fine tail, gain 2
xfold_diode fold fold vdda vdda sg13_hv_pmos w=8u l=2u        ; PMOS unit, at unit density at code 63 (5 uA)
xfold_out1 tail_fine fold vdda vdda sg13_hv_pmos w=8u l=2u    ; one of two, 0 to 10 uA over the code
xfold_out2 tail_fine fold vdda vdda sg13_hv_pmos w=8u l=2u    ; one of two

* fixed 15 uA
xfixed1 tail_fine pbias vdda vdda sg13_hv_pmos w=8u l=2u  ; PMOS unit, one of three
xfixed2 tail_fine pbias vdda vdda sg13_hv_pmos w=8u l=2u  ; PMOS unit, one of three
xfixed3 tail_fine pbias vdda vdda sg13_hv_pmos w=8u l=2u  ; PMOS unit, one of three
.ends trim_dac
