.subckt sequencer_cosim clk rst_n range dir cnt_en
+ rst steer samp_top samp_bot xfer az drive preset slow
+ rst_b steer_b samp_top_b samp_bot_b xfer_b az_b drive_b preset_b slow_b dir_out dir_b

* logic inputs
* the pins go straight into the bridge, because a kit buffer on clk is evaluated at every clock
* edge and more than doubled the run time of every bench. the two thresholds are equal, so the
* bridge never passes an unknown state, which verilog would take as two clock edges
ainputs [clk rst_n range dir] [clk_d rst_n_d range_d dir_d] logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=0.1n fall_delay=0.1n

* sequencer
asequencer [clk_d rst_n_d range_d dir_d] [rst_d steer_d samp_top_d samp_bot_d xfer_d az_d drive_d preset_d slow_d cnt_en_d
+ rst_n_out_d steer_n_d samp_top_n_d samp_bot_n_d xfer_n_d az_n_d drive_n_d preset_n_d slow_n_d dir_out_d dir_n_d] sequencer_model
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=0.1n

* skew of the routed sequencer's outputs: each complement switches skew_NAME after its phase, or
* before it where negative, and every edge has the output cells' slew (circuit/phase_timing.spice)
arst_phase rst_d rst_s phase_rst
arst_complement rst_n_out_d rst_n_out_s complement_rst
.model phase_rst d_buffer rise_delay={1p + max(0, -skew_rst)} fall_delay={1p + max(0, -skew_rst)}
.model complement_rst d_buffer rise_delay={1p + max(0, skew_rst)} fall_delay={1p + max(0, skew_rst)}
asteer_phase steer_d steer_s phase_steer
asteer_complement steer_n_d steer_n_s complement_steer
.model phase_steer d_buffer rise_delay={1p + max(0, -skew_steer)} fall_delay={1p + max(0, -skew_steer)}
.model complement_steer d_buffer rise_delay={1p + max(0, skew_steer)} fall_delay={1p + max(0, skew_steer)}
asamp_top_phase samp_top_d samp_top_s phase_samp_top
asamp_top_complement samp_top_n_d samp_top_n_s complement_samp_top
.model phase_samp_top d_buffer rise_delay={1p + max(0, -skew_samp_top)} fall_delay={1p + max(0, -skew_samp_top)}
.model complement_samp_top d_buffer rise_delay={1p + max(0, skew_samp_top)} fall_delay={1p + max(0, skew_samp_top)}
asamp_bot_phase samp_bot_d samp_bot_s phase_samp_bot
asamp_bot_complement samp_bot_n_d samp_bot_n_s complement_samp_bot
.model phase_samp_bot d_buffer rise_delay={1p + max(0, -skew_samp_bot)} fall_delay={1p + max(0, -skew_samp_bot)}
.model complement_samp_bot d_buffer rise_delay={1p + max(0, skew_samp_bot)} fall_delay={1p + max(0, skew_samp_bot)}
axfer_phase xfer_d xfer_s phase_xfer
axfer_complement xfer_n_d xfer_n_s complement_xfer
.model phase_xfer d_buffer rise_delay={1p + max(0, -skew_xfer)} fall_delay={1p + max(0, -skew_xfer)}
.model complement_xfer d_buffer rise_delay={1p + max(0, skew_xfer)} fall_delay={1p + max(0, skew_xfer)}
aaz_phase az_d az_s phase_az
aaz_complement az_n_d az_n_s complement_az
.model phase_az d_buffer rise_delay={1p + max(0, -skew_az)} fall_delay={1p + max(0, -skew_az)}
.model complement_az d_buffer rise_delay={1p + max(0, skew_az)} fall_delay={1p + max(0, skew_az)}
adrive_phase drive_d drive_s phase_drive
adrive_complement drive_n_d drive_n_s complement_drive
.model phase_drive d_buffer rise_delay={1p + max(0, -skew_drive)} fall_delay={1p + max(0, -skew_drive)}
.model complement_drive d_buffer rise_delay={1p + max(0, skew_drive)} fall_delay={1p + max(0, skew_drive)}
apreset_phase preset_d preset_s phase_preset
apreset_complement preset_n_d preset_n_s complement_preset
.model phase_preset d_buffer rise_delay={1p + max(0, -skew_preset)} fall_delay={1p + max(0, -skew_preset)}
.model complement_preset d_buffer rise_delay={1p + max(0, skew_preset)} fall_delay={1p + max(0, skew_preset)}
aslow_phase slow_d slow_s phase_slow
aslow_complement slow_n_d slow_n_s complement_slow
.model phase_slow d_buffer rise_delay={1p + max(0, -skew_slow)} fall_delay={1p + max(0, -skew_slow)}
.model complement_slow d_buffer rise_delay={1p + max(0, skew_slow)} fall_delay={1p + max(0, skew_slow)}
adir_phase dir_out_d dir_out_s phase_dir
adir_complement dir_n_d dir_n_s complement_dir
.model phase_dir d_buffer rise_delay={1p + max(0, -skew_dir)} fall_delay={1p + max(0, -skew_dir)}
.model complement_dir d_buffer rise_delay={1p + max(0, skew_dir)} fall_delay={1p + max(0, skew_dir)}

* the bridge stands for the output cells, and drives cnt_en itself
aoutputs [rst_s steer_s samp_top_s samp_bot_s xfer_s az_s drive_s preset_s slow_s cnt_en_d
+ rst_n_out_s steer_n_s samp_top_n_s samp_bot_n_s xfer_n_s az_n_s drive_n_s preset_n_s slow_n_s dir_out_s dir_n_s]
+ [rst steer samp_top samp_bot xfer az drive preset slow cnt_en
+ rst_b steer_b samp_top_b samp_bot_b xfer_b az_b drive_b preset_b slow_b dir_out dir_b] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f
+ t_rise={output_slew/0.8} t_fall={output_slew/0.8}
.ends sequencer_cosim
