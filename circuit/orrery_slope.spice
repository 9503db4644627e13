.subckt orrery_slope VDDA VSSA VDDD VSSD IBIAS VREFH VREFL CLK RST_N RANGE RAMP CNT_EN

xsequencer CLK RST_N RANGE CNT_EN
+ rst_l steer_l samp_top_l samp_bot_l xfer_l az_l drive_l preset_l slow_l
+ rst_lb steer_lb samp_top_lb samp_bot_lb xfer_lb az_lb drive_lb preset_lb slow_lb sequencer_cosim

xshifters rst_l steer_l samp_top_l samp_bot_l xfer_l az_l drive_l preset_l slow_l
+ rst_lb steer_lb samp_top_lb samp_bot_lb xfer_lb az_lb drive_lb preset_lb slow_lb
+ rst rst_b steer steer_b samp_top samp_top_b samp_bot samp_bot_b xfer xfer_b
+ az az_b drive drive_b preset preset_b slow slow_b VDDA VSSA phase_shifters

xcore VDDA VSSA IBIAS VREFH VREFL RAMP vg2 vg2 a1out a1out vc vg1 a1n
+ rst rst_b steer steer_b samp_top samp_top_b samp_bot samp_bot_b xfer xfer_b
+ az az_b drive drive_b preset preset_b slow slow_b core

.ends
