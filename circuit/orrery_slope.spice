.subckt orrery_slope VDDA VSSA VDDD VSSD IBIAS VREFH VREFL CLK RST_N RANGE RAMP CNT_EN

* logic inputs
* the pins go straight into the bridge, because a kit buffer on clk is evaluated at every clock
* edge and more than doubled the run time of every bench. the two thresholds are equal, so the
* bridge never passes an unknown state, which verilog would take as two clock edges
ainputs [CLK RST_N RANGE] [clk_d rst_n_d range_d] logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=0.1n fall_delay=0.1n

* sequencer
asequencer [clk_d rst_n_d range_d] [rst_d steer_d samp_top_d samp_bot_d xfer_d az_d drive_d preset_d slow_d cnt_en_d
+ rst_n_out_d steer_n_d samp_top_n_d samp_bot_n_d xfer_n_d az_n_d drive_n_d preset_n_d slow_n_d] sequencer_model
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=0.1n

* the bridge stands for the sequencer's output gates, and drives CNT_EN itself. each phase and
* its complement go straight to a level shifter, because kit inverters for the complements added
* 36 transistors that every time point evaluates
aoutputs [rst_d steer_d samp_top_d samp_bot_d xfer_d az_d drive_d preset_d slow_d cnt_en_d
+ rst_n_out_d steer_n_d samp_top_n_d samp_bot_n_d xfer_n_d az_n_d drive_n_d preset_n_d slow_n_d]
+ [rst_l steer_l samp_top_l samp_bot_l xfer_l az_l drive_l preset_l slow_l CNT_EN
+ rst_lb steer_lb samp_top_lb samp_bot_lb xfer_lb az_lb drive_lb preset_lb slow_lb] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=0.5n t_fall=0.5n

* phase drivers
* a latch's falling output leads its rising one, so a switch's dummies turn on before it turns off.
* steer and xfer keep the buffered level shifter, because with the latch their charge moved the first
* slow period by 4 mV and every end point by 1.2 mV (ss, 3.0 V, 70 C)
xrst_shift rst_l rst_lb rst rst_b VDDA VSSA level_shifter_latch
xsteer_shift steer_l steer_lb steer steer_b VDDA VSSA level_shifter
xsamp_top_shift samp_top_l samp_top_lb samp_top samp_top_b VDDA VSSA level_shifter_latch
xsamp_bot_shift samp_bot_l samp_bot_lb samp_bot samp_bot_b VDDA VSSA level_shifter_latch
xxfer_shift xfer_l xfer_lb xfer xfer_b VDDA VSSA level_shifter
xaz_shift az_l az_lb az az_b VDDA VSSA level_shifter_latch
xdrive_shift drive_l drive_lb drive drive_b VDDA VSSA level_shifter_latch
xpreset_shift preset_l preset_lb preset preset_b VDDA VSSA level_shifter_latch
xslow_shift slow_l slow_lb slow slow_b VDDA VSSA level_shifter_latch

* analog core
xcore VDDA VSSA IBIAS VREFH VREFL RAMP vg2 vg2 a1out a1out vc vg1 a1n
+ rst rst_b steer steer_b samp_top samp_top_b samp_bot samp_bot_b xfer xfer_b
+ az az_b drive drive_b preset preset_b slow slow_b core

.ends
