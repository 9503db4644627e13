.subckt sequencer_cosim clk rst_n range cnt_en
+ rst steer samp_top samp_bot xfer az drive preset slow
+ rst_b steer_b samp_top_b samp_bot_b xfer_b az_b drive_b preset_b slow_b

* logic inputs
* the pins go straight into the bridge, because a kit buffer on clk is evaluated at every clock
* edge and more than doubled the run time of every bench. the two thresholds are equal, so the
* bridge never passes an unknown state, which verilog would take as two clock edges
ainputs [clk rst_n range] [clk_d rst_n_d range_d] logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=0.1n fall_delay=0.1n

* sequencer
asequencer [clk_d rst_n_d range_d] [rst_d steer_d samp_top_d samp_bot_d xfer_d az_d drive_d preset_d slow_d cnt_en_d
+ rst_n_out_d steer_n_d samp_top_n_d samp_bot_n_d xfer_n_d az_n_d drive_n_d preset_n_d slow_n_d] sequencer_model
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=0.1n

* the bridge stands for the sequencer's output gates, and drives cnt_en itself
aoutputs [rst_d steer_d samp_top_d samp_bot_d xfer_d az_d drive_d preset_d slow_d cnt_en_d
+ rst_n_out_d steer_n_d samp_top_n_d samp_bot_n_d xfer_n_d az_n_d drive_n_d preset_n_d slow_n_d]
+ [rst steer samp_top samp_bot xfer az drive preset slow cnt_en
+ rst_b steer_b samp_top_b samp_bot_b xfer_b az_b drive_b preset_b slow_b] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=0.5n t_fall=0.5n
.ends sequencer_cosim
