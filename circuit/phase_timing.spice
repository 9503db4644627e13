* placeholder until the flow's record lands
.param skew_rst=0 skew_steer=0 skew_samp_top=0 skew_samp_bot=0 skew_xfer=0 skew_az=0 skew_drive=0 skew_preset=0 skew_slow=0
.param output_slew=0.4n
