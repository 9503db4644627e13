.subckt mirror in vg2 ramp steer steer_b cn dir vssa

* the slope current turned round for the rising ramp

* degeneration
xrdeg_in src_in vssa vssa rppd w=0.5u l=192u
xrdeg_out src_out vssa vssa rppd w=0.5u l=192u
* 100 kohm each, like the slope source's own, so the mirror's noise stays near the source's

* mirror pair
xmin in in src_in vssa sg13_hv_nmos w=4u l=20u
xmout sink in src_out vssa sg13_hv_nmos w=4u l=20u
* long for flicker noise, and no longer, because the gate node must charge within the reset that
* turns the ramp round

* off with dir low
xon out dir sink vssa sg13_hv_nmos w=1u l=0.45u
* the input's gate charge drains through the pair for microseconds after dir falls, and without this
* switch the output took that charge from vg2 in the first falling ramps

* cascode
xmcas cas cn out vssa sg13_hv_nmos w=4u l=1u
* gate on a2's nmos cascode bias, which leaves the pair's drain near 0.5 V and the output 0.4 V below vref_l

* steering pair
xnramp vg2 steer_b cas vssa sg13_hv_nmos w=0.6u l=0.45u
xnhold ramp steer cas vssa sg13_hv_nmos w=0.6u l=0.45u
* small, as the slope source's own pair. their gates come from the steering level shifter's latch, whose
* falling edge leads, so the pair breaks before it makes and never joins vg2 to ramp

.ends mirror
