* Coarse ramp sampler

.subckt sampler vdda vss vddl ramp_coarse hold_l hold vmid pbias

* Gate-drive rail near 2.28 V at every corner, from a PMOS source follower on
* half VDDA. The switch NMOS has its bulk on vss, so no gate may rise above
* 2.5 V. The follower's Vsg falls as VDDA rises at the corners, which keeps the
* rail flat. Each hold_l edge draws about 140 fC from the rail, step 0 is held
* 25 ns after the release, and the held level follows the rail at the hold by
* about 0.045 mV a mV. The boost below returns that charge within about 5 ns,
* and the follower settles the rest before step 0's hold.
xrail_source drive_rail pbias vdda vdda sg13_hv_pmos w=8u l=2u                ; one pbias unit, 5 uA
xrail_follower vss rail_gate drive_rail drive_rail sg13_hv_pmos w=32u l=0.5u  ; rated length, keeps the rail at 2.28 V at 5 uA
xrail_reservoir drive_rail vss cap_cmim w=18u l=18u                           ; 0.5 pF holds each edge's dip near 0.17 V, and a smaller one made the pedestal follow the held level

* Rail boost. Each hold_l edge turns on a mirror from VDDA for about 5 ns,
* from a pulse of hold_l against a copy delayed through an RC, so both edges
* fire and nothing flows between them. The delay resistor is part rhigh and
* part rppd, so that the boost's charge follows the edge's draw over the
* corners. An rhigh delay alone gave too much charge at slow_cold and too
* little at fast_hot, and an rppd delay alone the reverse.
xdelay_high hold_b delay_mid vss rhigh w=0.5u l=5.2u      ; 14 kOhm
xdelay_low delay_mid hold_slow vss rppd w=0.5u l=50u      ; 26 kOhm
xdelay_cap hold_slow vss cap_cmim w=9.9u l=9.9u           ; 150 fF, a 6 ns time constant
xlate_p hold_late hold_slow vddl vddl sg13_lv_pmos w=0.84u l=0.13u    ; delayed copy of hold_l
xlate_n hold_late hold_slow vss vss sg13_lv_nmos w=0.42u l=0.13u
xearly_p track_late hold_late vddl vddl sg13_lv_pmos w=0.84u l=0.13u  ; delayed copy of hold_b
xearly_n track_late hold_late vss vss sg13_lv_nmos w=0.42u l=0.13u

* pulse pull-down, one path for each edge
xpulse_hold pulse_hold hold_l vss vss sg13_lv_nmos w=1u l=0.13u
xpulse_hold_end pulse_foot track_late pulse_hold vss sg13_lv_nmos w=1u l=0.13u
xpulse_release pulse_release hold_b vss vss sg13_lv_nmos w=1u l=0.13u
xpulse_release_end pulse_foot hold_late pulse_release vss sg13_lv_nmos w=1u l=0.13u
xpulse_cascode pulse_feed vmid pulse_foot vss sg13_hv_nmos w=2u l=0.5u  ; keeps VDDA off the thin-oxide pull-downs

* Boost mirror. The pull-up shuts the mirror off within a few ns of the
* pulse's end, so its tail does not lift the rail at step 0's hold.
xboost_feed boost_gate pulse_feed vss rhigh w=0.5u l=19u  ; 60 kOhm, about 18 uA into the diode at tt
xboost_pullup vdda boost_gate vss rhigh w=0.5u l=31u      ; 100 kOhm
xboost_diode boost_gate boost_gate vdda vdda sg13_hv_pmos w=2u l=1u  ; gate swing about 1.4 V, within the oxide limit
xboost drive_rail boost_gate vdda vdda sg13_hv_pmos w=2.85u l=1u     ; 1.4 times the diode, so step 0's hold finds the rail settled at every corner

* Follower gate at half VDDA. The rail's droop and recovery couple into the
* gate through the follower's channel, more on the way back up, so a small
* gate capacitor was left about 4 mV high for 100 ns after each hold, and the
* rail and held level followed it through the fine phase. The 2 pF capacitor
* keeps that step below 1 mV, and four diodes in moderate inversion return it.
xgate_top vdda gate_upper gate_upper vdda sg13_hv_pmos w=8u l=2u              ; PMOS unit, about 0.8 V and 1.6 uA at tt
xgate_upper gate_upper rail_gate rail_gate gate_upper sg13_hv_pmos w=8u l=2u  ; same as the top diode
xgate_lower rail_gate gate_lower gate_lower rail_gate sg13_hv_pmos w=8u l=2u  ; same as the top diode
xgate_bottom gate_lower vss vss gate_lower sg13_hv_pmos w=8u l=2u             ; same as the top diode
xgate_cap rail_gate vss cap_cmim w=36u l=36u                                 ; 2 pF, so the follower's gate coupling moves the gate by 3 mV instead of 13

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

* Transmission gate. The PMOS wells sit on the drive rail, whose follower
* settles their coupling from the switch gates within about 100 ns at every
* corner. On vmid the wells took over a microsecond to settle and moved the
* held level through the fine phase.
xswitch_n ramp_coarse track hold vss sg13_hv_nmos w=4u l=0.6u      ; rated length, the gate stays near 8 kOhm at slow_cold with the PMOS well on the rail
xswitch_p ramp_coarse hold_up hold drive_rail sg13_hv_pmos w=8u l=0.5u  ; rated length, twice the NMOS for its mobility

* half-size dummies on the hold side
xdummy_n hold dummy_n_gate hold vss sg13_hv_nmos w=2u l=0.6u   ; half the switch NMOS, its hold-side share of the channel
xdummy_p hold dummy_p_gate hold drive_rail sg13_hv_pmos w=4u l=0.5u  ; half the switch PMOS

* Capacitors. The ramp side gets the same capacitance as the hold side, so the
* switch channel splits its charge evenly when it opens and the half-size
* dummies cancel it. Without it the hold side took about 70%.
xramp_cap ramp_coarse vss cap_cmim w=12.9u l=12.9u  ; 250 fF, the hold capacitor plus the 50 fF comparator load
xhold_cap hold vss cap_cmim w=11.5u l=11.5u         ; 200 fF at 1.5 fF/um2 plus the edge term
xvmid_cap vmid vss cap_cmim w=18u l=18u             ; 0.5 pF holds vmid while the shifter cascodes couple
.ends sampler
