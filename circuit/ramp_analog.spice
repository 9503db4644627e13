.subckt ramp_analog vdda vssa ibias vrefh vrefl ramp vg2 a2g a1amp a1out vc vg1 a1n vcmi
+ rst_l steer_l samp_top_l samp_bot_l xfer_l az_l drive_l preset_l slow_l
+ rst_lb steer_lb samp_top_lb samp_bot_lb xfer_lb az_lb drive_lb preset_lb slow_lb

* a2g (a2's inverting gate) and a1amp (a1's output pin) are joined to vg2 and a1out one level up,
* so the loop benches can break each loop there. a1 is broken at its output because in auto-zero
* a second path through c1 and vcmi reaches its other input

* bias and a1
xbias ibias a2_ib a1_ib vcmi vcas vdda vssa bias
xa1 vcmi a1n a1amp a1_ib vdda vssa a1

* level shifters to the 3.3 V phase lines
xshifters rst_l steer_l samp_top_l samp_bot_l xfer_l az_l drive_l preset_l slow_l
+ rst_lb steer_lb samp_top_lb samp_bot_lb xfer_lb az_lb drive_lb preset_lb slow_lb
+ rst rst_b steer steer_b samp_top samp_top_b samp_bot samp_bot_b xfer xfer_b
+ az az_b drive drive_b preset preset_b slow slow_b vdda vssa phase_shifters

* ramp integrator
xa2 vrefh a2g ramp a2_ib vdda vssa a2
xslope vc vcas vg2 ramp steer steer_b vdda slope_source
xrst vg2 ramp rst rst_b vdda switch_pmos
xrange_slow vg2 cs slow_b vdda switch_wide
xrange_fast cs ramp slow_b slow vdda vssa switch_tgate

* end point sampling
xsamp_top cfa vrefl samp_top samp_top_b vdda vssa switch_tgate
xsamp_bot cfb vcmi samp_bot samp_bot_b vdda switch_pmos
xxfer_top cfa ramp xfer xfer_b vdda vssa switch_tgate
xxfer_bot cfb vg1 xfer xfer_b vdda switch_pmos

* integrator switches around a1
xdrive a1out vc drive drive_b vdda switch_pmos
xaz_out a1out a1n az az_b vdda switch_pmos
xaz_sum vg1 vcmi az az_b vdda switch_pmos
xpreset vg1 vc preset preset_b vdda switch_pmos

* capacitors
xcaps vg2 ramp cs cfa cfb vc vg1 a1n vssa cap_array
.ends ramp_analog
