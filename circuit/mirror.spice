.subckt mirror in vg2 ramp steer steer_b cn dir vssa

* the slope current turned round for the rising ramp

* degeneration
xrdeg_in src_in vssa vssa rppd w=0.5u l=192u
xrdeg_out src_out vssa vssa rppd w=0.5u l=192u
* 100 kohm each, like the slope source's own, so the mirror's noise stays near the source's

* mirror pair
xmin in in src_in vssa sg13_hv_nmos w=4u l=20u
xmout out in src_out vssa sg13_hv_nmos w=4u l=20u
* long for flicker noise, and no longer, because the gate node must charge within the reset that
* turns the ramp round

* cascode
xmcas cas cn out vssa sg13_hv_nmos w=4u l=1u
* gate on a2's nmos cascode bias, which leaves the pair's drain near 0.5 V and the output 0.4 V below vref_l

* steering pair
xnramp to_vg2 steer_b cas vssa sg13_hv_nmos w=0.6u l=0.45u
xnhold ramp steer cas vssa sg13_hv_nmos w=0.6u l=0.45u
* small, as the slope source's own pair. their gates come from the steering level shifter's latch, whose
* falling edge leads, so the pair breaks before it makes and never joins vg2 to ramp

* off with dir low
xon vg2 dir to_vg2 vssa sg13_hv_nmos w=1u l=0.45u
* with dir low the pair's common node floats and the mirror's gate drains for microseconds after a
* rising stretch. the switch keeps both off vg2, so the mirror reaches only ramp, in the hold

.ends mirror
