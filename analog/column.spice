* Column converter top

.subckt column vdda vss vddl pix ramp_coarse ramp_fine vref iref
+ hold_l t0 t1 t2 t3 t4 t5 bt0 bt1 bt2 bt3 bt4 comp

* bias and trim
xbias vdda vss vddl iref bt0 bt1 bt2 bt3 bt4 tail_coarse pbias nbias vmid bias
xtrim vdda vss vddl t0 t1 t2 t3 t4 t5 nbias pbias tail_fine trim_dac

* hold path
xsampler vdda vss vddl ramp_coarse hold_l hold vmid pbias sampler

* decision path
xcomparator vdda vss pix hold ramp_fine vref tail_coarse tail_fine out1 comparator
xcs vdda vss vddl out1 pbias out2 cs_stage
xshift vdda vddl vss out2 comp pbias down_shifter

* wire loads, one group a block
xwire_bias vss tail_coarse pbias nbias vmid wires_bias
xwire_trim vss tail_fine t0 t1 t2 t3 t4 t5 wires_trim
xwire_sampler vss ramp_coarse hold_l hold wires_sampler
xwire_comparator vss pix ramp_fine vref wires_comparator
xwire_cs vss out2 wires_cs
xwire_shift vss comp wires_shift
.ends column

* Estimated wire loads
* Metal1 to Metal3 over field at about 0.15 fF/um, lengths from a column
* about 10 um wide, with the blocks stacked along it. The comparator and the
* trim DAC are drawn, so their own wiring comes from extraction, and only
* the routes between blocks and to the buses are estimated here.

.subckt wires_bias vss tail_coarse pbias nbias vmid
c_tail_coarse tail_coarse vss 8f   ; 50 um to the coarse pair
c_pbias pbias vss 25f              ; 150 um along the column to every PMOS source
c_nbias nbias vss 8f               ; 50 um to the trim DAC
c_vmid vmid vss 8f                 ; 50 um to the up-shifter
.ends wires_bias

.subckt wires_trim vss tail_fine t0 t1 t2 t3 t4 t5
c_tail_fine tail_fine vss 8f       ; 50 um to the fine pair
c_t0 t0 vss 15f                    ; 100 um from the controller, each bit
c_t1 t1 vss 15f
c_t2 t2 vss 15f
c_t3 t3 vss 15f
c_t4 t4 vss 15f
c_t5 t5 vss 15f
.ends wires_trim

.subckt wires_sampler vss ramp_coarse hold_l hold
c_ramp_coarse ramp_coarse vss 20f  ; the column's share of the ramp bus and its tap
c_hold_l hold_l vss 15f            ; 100 um from the controller
c_hold hold vss 5f                 ; 30 um to the coarse pair
.ends wires_sampler

.subckt wires_comparator vss pix ramp_fine vref
c_pix pix vss 50f                  ; column line inside the converter
c_ramp_fine ramp_fine vss 20f      ; the column's share of the ramp bus and its tap
c_vref vref vss 20f                ; the column's share of the reference bus
.ends wires_comparator

.subckt wires_cs vss out2
c_out2 out2 vss 3f                 ; local
.ends wires_cs

.subckt wires_shift vss comp
c_comp comp vss 8f                 ; 50 um to the controller
.ends wires_shift
