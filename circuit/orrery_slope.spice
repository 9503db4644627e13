.subckt orrery_slope VDDA VSSA VDDD VSSD IBIAS VREFH VREFL CLK RST_N RANGE DIR RAMP CNT_EN

xsequencer CLK RST_N RANGE DIR CNT_EN
+ rst_l steer_l samp_top_l samp_bot_l xfer_l az_l drive_l preset_l slow_l
+ rst_lb steer_lb samp_top_lb samp_bot_lb xfer_lb az_lb drive_lb preset_lb slow_lb dir_l dir_lb sequencer_cosim

xcore VDDA VSSA IBIAS VREFH VREFL RAMP vg2 vg2 a1out a1out vc vg1 a1n
+ rst_l steer_l samp_top_l samp_bot_l xfer_l az_l drive_l preset_l slow_l
+ rst_lb steer_lb samp_top_lb samp_bot_lb xfer_lb az_lb drive_lb preset_lb slow_lb dir_l dir_lb core

.ends
