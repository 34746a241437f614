* Four-input comparator

.subckt comparator vdda vss pix hold fine vref tail_coarse tail_fine out1
* coarse pair, own well on the tail
xpix out1 pix tail_coarse tail_coarse sg13_hv_pmos w=40u l=1u ng=4      ; W/L 40 for gm and noise, Vsg 0.74 V leaves tail headroom at 1.55 V in
xhold mirror hold tail_coarse tail_coarse sg13_hv_pmos w=40u l=1u ng=4  ; matches xpix; four fingers share drains to cut the load on out1

* fine pair, own well on the tail
xvref out1 vref tail_fine tail_fine sg13_hv_pmos w=40u l=1u ng=4        ; same as the coarse pair, so gm matches at equal tails
xfine mirror fine tail_fine tail_fine sg13_hv_pmos w=40u l=1u ng=4      ; matches xvref

* mirror load
xdiode mirror mirror vss vss sg13_hv_nmos w=8u l=1u ng=2  ; 20 uA at about 0.85 V at tt, short L keeps the CS gate small
xload out1 mirror vss vss sg13_hv_nmos w=8u l=1u ng=2     ; matches xdiode

* Bridge out1 to the diode node, so that the first stage has a gain of 6 to 16.
* Without it out1 swings about 0.8 V past its trip level, and a fine decision
* took over 100 ns in simulation.
xbridge out1 mirror vss rhigh w=0.5u l=62u  ; 200 kOhm, sets the gain against speed, CS offset and noise
.ends comparator
