.subckt ramp_analog vdda vssa ibias vrefh vrefl ramp vg2 a2g a1amp a1out vc vg1 a1n vcmi
+ rst_l steer_l samp_top_l samp_bot_l xfer_l az_l drive_l preset_l slow_l
+ rst_lb steer_lb samp_top_lb samp_bot_lb xfer_lb az_lb drive_lb preset_lb slow_lb dir_l dir_lb

* a2g (a2's inverting gate) and a1amp (a1's output pin) are joined to vg2 and a1out one level up,
* so the loop benches can break each loop there. a1 is broken at its output because in auto-zero
* a second path through c1 and vcmi reaches its other input

* bias and a1
xbias ibias a2_ib a1_ib vcmi vcas vdda vssa bias
xa1 vcmi a1n a1amp a1_ib vdda vssa a1

* level shifters to the 3.3 V phase lines
xshifters rst_l steer_l samp_top_l samp_bot_l xfer_l az_l drive_l preset_l slow_l
+ rst_lb steer_lb samp_top_lb samp_bot_lb xfer_lb az_lb drive_lb preset_lb slow_lb dir_l dir_lb
+ rst rst_b steer steer_b samp_top samp_top_b samp_bot samp_bot_b xfer xfer_b
+ az az_b drive drive_b preset preset_b slow slow_b dir dir_b steer_latch vdda vssa phase_shifters

* ramp integrator
xa2 vrefh vrefl a2g ramp a2_ib cn dir dir_b vdda vssa a2
xslope vc vcas vg2 ramp mirror steer steer_b dir dir_b vdda slope_source
xmirror mirror vg2 ramp steer steer_latch cn dir vssa mirror
xrst vg2 ramp rst rst_b vdda vssa switch_reset
xrange_slow vg2 cs slow slow_b vdda vssa switch_wide
xrange_fast cs ramp slow_b slow vdda vssa switch_tgate

* end point sampling; the rising ramp samples the held ramp first and moves cf onto vref_h in transfer,
* which turns the correction round
xselect ramp vrefl vrefh cfa_sample cfa_transfer dir dir_b vdda vssa cf_select
xsamp_top cfa cfa_sample samp_top samp_top_b vdda vssa switch_tgate
xsamp_bot cfb vcmi samp_bot samp_bot_b vdda switch_pmos
xxfer_top cfa cfa_transfer xfer xfer_b vdda vssa switch_tgate
xxfer_bot cfb vg1 xfer xfer_b vdda switch_pmos

* integrator switches around a1
xdrive a1out vc drive drive_b vdda switch_pmos
xaz_out a1out a1n az az_b vdda switch_pmos
xaz_sum vg1 vcmi az az_b vdda switch_pmos
xpreset vg1 vc preset preset_b vdda switch_pmos

* capacitors
xcaps vg2 ramp cs cfa cfb vc vg1 a1n vssa cap_array
.ends ramp_analog
