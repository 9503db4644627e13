.subckt orrery_slope VDDA VSSA VDDD VSSD IBIAS VREFH VREFL CLK RST_N RANGE RAMP CNT_EN

* logic inputs
* the pins go straight into the bridge, because a kit buffer on clk is evaluated at every clock
* edge and more than doubled the run time of every bench. the two thresholds are equal, so the
* bridge never passes an unknown state, which verilog would take as two clock edges
ainputs [CLK RST_N RANGE] [clk_d rst_n_d range_d] logic_in
.model logic_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=0.1n fall_delay=0.1n

* sequencer
asequencer [clk_d rst_n_d range_d] [rst_d steer_d samp_top_d samp_bot_d xfer_d az_d drive_d preset_d slow_d cnt_en_d] sequencer_model
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=0.1n

aoutputs [rst_d steer_d samp_top_d samp_bot_d xfer_d az_d drive_d preset_d slow_d cnt_en_d]
+ [rst_a steer_a samp_top_a samp_bot_a xfer_a az_a drive_a preset_a slow_a cnt_en_a] logic_out
.model logic_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 input_load=1f t_rise=0.5n t_fall=0.5n

* phase drivers
xrst_inv rst_lb rst_a VDDD VSSD sg13g2_inv_1
xrst_inv2 rst_l rst_lb VDDD VSSD sg13g2_inv_1
xrst_shift rst_l rst_lb rst rst_b VDDA VSSA level_shifter

xsteer_inv steer_lb steer_a VDDD VSSD sg13g2_inv_1
xsteer_inv2 steer_l steer_lb VDDD VSSD sg13g2_inv_1
xsteer_shift steer_l steer_lb steer steer_b VDDA VSSA level_shifter

xsamp_top_inv samp_top_lb samp_top_a VDDD VSSD sg13g2_inv_1
xsamp_top_inv2 samp_top_l samp_top_lb VDDD VSSD sg13g2_inv_1
xsamp_top_shift samp_top_l samp_top_lb samp_top samp_top_b VDDA VSSA level_shifter

xsamp_bot_inv samp_bot_lb samp_bot_a VDDD VSSD sg13g2_inv_1
xsamp_bot_inv2 samp_bot_l samp_bot_lb VDDD VSSD sg13g2_inv_1
xsamp_bot_shift samp_bot_l samp_bot_lb samp_bot samp_bot_b VDDA VSSA level_shifter

xxfer_inv xfer_lb xfer_a VDDD VSSD sg13g2_inv_1
xxfer_inv2 xfer_l xfer_lb VDDD VSSD sg13g2_inv_1
xxfer_shift xfer_l xfer_lb xfer xfer_b VDDA VSSA level_shifter

xaz_inv az_lb az_a VDDD VSSD sg13g2_inv_1
xaz_inv2 az_l az_lb VDDD VSSD sg13g2_inv_1
xaz_shift az_l az_lb az az_b VDDA VSSA level_shifter

xdrive_inv drive_lb drive_a VDDD VSSD sg13g2_inv_1
xdrive_inv2 drive_l drive_lb VDDD VSSD sg13g2_inv_1
xdrive_shift drive_l drive_lb drive drive_b VDDA VSSA level_shifter

xpreset_inv preset_lb preset_a VDDD VSSD sg13g2_inv_1
xpreset_inv2 preset_l preset_lb VDDD VSSD sg13g2_inv_1
xpreset_shift preset_l preset_lb preset preset_b VDDA VSSA level_shifter

xslow_inv slow_lb slow_a VDDD VSSD sg13g2_inv_1
xslow_inv2 slow_l slow_lb VDDD VSSD sg13g2_inv_1
xslow_shift slow_l slow_lb slow slow_b VDDA VSSA level_shifter

* count window
xcnt_en_buf cnt_en_l cnt_en_a VDDD VSSD sg13g2_buf_1
xcnt_en_out CNT_EN cnt_en_l VDDD VSSD sg13g2_buf_2

* analog core
xcore VDDA VSSA IBIAS VREFH VREFL RAMP vg2 vg2 a1out a1out vc vg1 a1n
+ rst rst_b steer steer_b samp_top samp_top_b samp_bot samp_bot_b xfer xfer_b
+ az az_b drive drive_b preset preset_b slow slow_b core

.ends
