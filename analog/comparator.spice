* Four-input comparator

.subckt comparator vdda vss pix hold fine vref tail_coarse tail_fine out1
* Coarse pair, own well on the tail. Keep the coarse device's gate small,
* because it couples every move of tail_coarse into the held level. At 40u/1u
* it was half the hold capacitor and passed on a third of each move.
xpix out1 pix tail_coarse tail_coarse sg13_hv_pmos w=20u l=0.5u ng=4      ; W/L 40 for gm and noise at the rated length, a quarter of a 1u device's gate area
xhold mirror hold tail_coarse tail_coarse sg13_hv_pmos w=20u l=0.5u ng=4  ; matches xpix; its small gate keeps the tail's coupling into hold low

* fine pair, own well on the tail
xvref out1 vref tail_fine tail_fine sg13_hv_pmos w=20u l=0.5u ng=4        ; same as the coarse pair, so gm matches at equal tails
xfine mirror fine tail_fine tail_fine sg13_hv_pmos w=20u l=0.5u ng=4      ; matches xvref

* mirror load
xdiode mirror mirror vss vss sg13_hv_nmos w=8u l=1u ng=2  ; 20 uA at about 0.85 V at tt, short L keeps the CS gate small
xload out1 mirror vss vss sg13_hv_nmos w=8u l=1u ng=2     ; matches xdiode

* Bridge out1 to the diode node, so that the first stage has a gain of 3 to 8.
* Without it out1 swings about 0.8 V past its trip level, and a fine decision
* took over 100 ns in simulation. At 200 kOhm out1 rose to within 0.1 V of the
* coarse tail at low pixel levels, so the coarse device went into triode and
* its common source moved the held level by up to 0.9 mV before the fine trip.
xbridge out1 mirror vss rhigh w=0.5u l=31u  ; 100 kOhm keeps out1 0.18 V below the coarse tail near 0.59 V, and decisions within 20 ns at 7 mV; drawn as three 10.3u pieces in series
.ends comparator
