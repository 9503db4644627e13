.subckt core vdda vssa ibias vrefh vrefl ramp vg2 a2g a1amp a1out vc vg1 a1n
+ rst_l steer_l samp_top_l samp_bot_l xfer_l az_l drive_l preset_l slow_l
+ rst_lb steer_lb samp_top_lb samp_bot_lb xfer_lb az_lb drive_lb preset_lb slow_lb dir_l dir_lb

* vc, vg1 and a1n are brought out only to give the loop benches an operating point
xanalog vdda vssa ibias vrefh vrefl ramp vg2 a2g a1amp a1out vc vg1 a1n vcmi
+ rst_l steer_l samp_top_l samp_bot_l xfer_l az_l drive_l preset_l slow_l
+ rst_lb steer_lb samp_top_lb samp_bot_lb xfer_lb az_lb drive_lb preset_lb slow_lb dir_l dir_lb ramp_analog
.ends core
