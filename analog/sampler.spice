* Coarse ramp sampler

.subckt sampler vdda vss vddl ramp_coarse hold_l hold vmid

* Gate-drive rail near 2.2 V at every corner. The switch NMOS has its bulk on
* vss, so no gate may rise above 2.5 V, and the rail must not follow vdda up.
* Two PMOS diodes in the lower leg lift the rail at slow_cold and hold it down
* at fast_hot, which a plain divider of vdda cannot do.
xrail_upper vdda drive_rail vss rhigh w=0.5u l=211u                          ; 0.64 of the resistance, 1.6 uA in the divider at tt
xrail_lower drive_rail rail_foot vss rhigh w=0.5u l=119u                     ; 0.36 of the resistance sets the rail 0.36 of the way from the diodes to vdda
xrail_diode_upper rail_foot rail_knee rail_knee rail_foot sg13_hv_pmos w=8u l=2u  ; PMOS unit in its own well, about 0.8 V at 1.6 uA
xrail_diode_lower rail_knee vss vss rail_knee sg13_hv_pmos w=8u l=2u              ; same as the upper diode
xrail_reservoir drive_rail vss cap_cmim w=36.5u l=36.5u                      ; 2 pF, each transition costs about 0.1 V of rail

* input complement
xinput_p hold_b hold_l vddl vddl sg13_lv_pmos w=0.84u l=0.13u  ; twice the NMOS for equal edges
xinput_n hold_b hold_l vss vss sg13_lv_nmos w=0.42u l=0.13u    ; light load on the drive buffer

* Level shifter into the rail. The cascodes on vmid keep the fast VDDL edges
* from kicking the latch nodes below ground, which would overstress the PMOS
* loads.
xshift_pull_track track_foot hold_l vss vss sg13_hv_nmos w=3u l=0.5u      ; VDDL gate at 1.08 V over a 0.87 V threshold, so wide enough to flip the latch at slow_cold
xshift_pull_hold hold_foot hold_b vss vss sg13_hv_nmos w=3u l=0.5u        ; same as its pair
xshift_cascode_track track_level vmid track_foot vss sg13_hv_nmos w=4u l=0.5u  ; wider than the pull-down so it adds little series drop
xshift_cascode_hold hold_level vmid hold_foot vss sg13_hv_nmos w=4u l=0.5u     ; same as its pair
xshift_load_track track_level hold_level drive_rail drive_rail sg13_hv_pmos w=0.5u l=0.5u  ; minimum width, weak enough to lose to the pull-down
xshift_load_hold hold_level track_level drive_rail drive_rail sg13_hv_pmos w=0.5u l=0.5u   ; same as its pair

* Switch drivers. Both switch gates are taken from track_level, the node that
* falls first when hold_l rises, so the NMOS and PMOS open within 0.1 ns.
xhold_p hold_up track_level drive_rail drive_rail sg13_hv_pmos w=2u l=0.5u   ; rated length, about 25 fF of switch and dummy gate in 0.3 ns
xhold_n hold_up track_level vss vss sg13_hv_nmos w=1u l=0.6u                 ; rated length, half the PMOS
xpre_p track_pre track_level drive_rail drive_rail sg13_hv_pmos w=1u l=0.5u  ; half the driver, one fast stage to invert
xpre_n track_pre track_level vss vss sg13_hv_nmos w=0.5u l=0.6u              ; half the PMOS
xtrack_p track track_pre drive_rail drive_rail sg13_hv_pmos w=2u l=0.5u      ; same as the hold driver
xtrack_n track track_pre vss vss sg13_hv_nmos w=1u l=0.6u                    ; same as the hold driver

* Dummy gates, two stages after the switch gates. The dummies then take their
* charge from the hold node alone, after the switch has opened.
xdummy_n_delay_p dummy_n_mid hold_up drive_rail drive_rail sg13_hv_pmos w=0.6u l=0.5u      ; small stage, delay only
xdummy_n_delay_n dummy_n_mid hold_up vss vss sg13_hv_nmos w=0.3u l=0.6u                    ; half the PMOS
xdummy_n_drive_p dummy_n_gate dummy_n_mid drive_rail drive_rail sg13_hv_pmos w=1u l=0.5u   ; drives the 2u dummy NMOS
xdummy_n_drive_n dummy_n_gate dummy_n_mid vss vss sg13_hv_nmos w=0.5u l=0.6u               ; half the PMOS
xdummy_p_delay_p dummy_p_mid track drive_rail drive_rail sg13_hv_pmos w=0.6u l=0.5u        ; small stage, delay only
xdummy_p_delay_n dummy_p_mid track vss vss sg13_hv_nmos w=0.3u l=0.6u                      ; half the PMOS
xdummy_p_drive_p dummy_p_gate dummy_p_mid drive_rail drive_rail sg13_hv_pmos w=1u l=0.5u   ; drives the 4u dummy PMOS
xdummy_p_drive_n dummy_p_gate dummy_p_mid vss vss sg13_hv_nmos w=0.5u l=0.6u               ; half the PMOS

* Transmission gate. The PMOS well sits on vmid, above the 1.55 V top of the
* range, so its threshold stays low enough to overlap the NMOS at mid-range.
xswitch_n ramp_coarse track hold vss sg13_hv_nmos w=4u l=0.6u      ; rated length, on resistance below 4 kOhm at slow_cold
xswitch_p ramp_coarse hold_up hold vmid sg13_hv_pmos w=8u l=0.5u   ; rated length, twice the NMOS for its mobility

* half-size dummies on the hold side
xdummy_n hold dummy_n_gate hold vss sg13_hv_nmos w=2u l=0.6u   ; half the switch NMOS, its hold-side share of the channel
xdummy_p hold dummy_p_gate hold vmid sg13_hv_pmos w=4u l=0.5u  ; half the switch PMOS

* Capacitors. The ramp side gets the same capacitance as the hold side, so the
* switch channel splits its charge evenly when it opens and the half-size
* dummies cancel it. Without it the hold side took about 70%.
xwell_cap vmid vss cap_cmim w=18u l=18u             ; 0.5 pF holds vmid within 40 mV while the switch wells couple
xramp_cap ramp_coarse vss cap_cmim w=12.9u l=12.9u  ; 250 fF, the hold capacitor plus the 50 fF comparator load
xhold_cap hold vss cap_cmim w=11.5u l=11.5u         ; 200 fF at 1.5 fF/um2 plus the edge term
.ends sampler
