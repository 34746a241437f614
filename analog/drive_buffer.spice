* Logic drive buffer

.subckt drive_buffer vddl vss a y
* first stage
xmp1 mid a vddl vddl sg13_lv_pmos w=0.84u l=0.13u  ; twice the NMOS width for equal edges
xmn1 mid a vss vss sg13_lv_nmos w=0.42u l=0.13u    ; minimum-size stage, light load on the controller
* output stage
xmp2 y mid vddl vddl sg13_lv_pmos w=2.52u l=0.13u  ; three times the first stage, drives the up-shifter and DAC gates
xmn2 y mid vss vss sg13_lv_nmos w=1.26u l=0.13u    ; three times the first stage
.ends drive_buffer
