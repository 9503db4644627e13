.subckt core vdda vssa ibias vrefh vrefl ramp vg2 a2g a1amp a1out vc vg1 a1n
+ rst rst_b steer steer_b samp_top samp_top_b samp_bot samp_bot_b xfer xfer_b
+ az az_b drive drive_b preset preset_b slow slow_b

* a2g (a2's inverting gate) and a1amp (a1's output pin) are joined to vg2 and a1out one level up,
* so the loop benches can break each loop there. a1 is broken at its output because in auto-zero
* a second path through c1 and vcmi reaches its other input. vc, vg1 and a1n are brought out only
* to give those benches an operating point.

xbias ibias a2_ib a1_ib vcmi vcas vdda vssa bias
xa1 vcmi a1n a1amp a1_ib vdda vssa a1

* drawn cell: a2, slope source, switches and capacitor arrays
xdrawn vdda vssa a2_ib vcas vcmi vrefh vrefl ramp vg2 a2g a1out vc vg1 a1n
+ rst rst_b steer steer_b samp_top samp_top_b samp_bot samp_bot_b xfer xfer_b
+ az az_b drive drive_b preset preset_b slow slow_b ramp_core

* wire from the drawn cell to a1
cw_a1n a1n vssa 10f
.ends core
