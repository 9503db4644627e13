vp_rst rst 0 {vdd*p_rst}
vn_rst rst_b 0 {vdd*(1-p_rst)}
vp_steer steer 0 {vdd*p_steer}
vn_steer steer_b 0 {vdd*(1-p_steer)}
vp_samp_top samp_top 0 {vdd*p_samp}
vn_samp_top samp_top_b 0 {vdd*(1-p_samp)}
vp_samp_bot samp_bot 0 {vdd*p_samp}
vn_samp_bot samp_bot_b 0 {vdd*(1-p_samp)}
vp_xfer xfer 0 {vdd*p_xfer}
vn_xfer xfer_b 0 {vdd*(1-p_xfer)}
vp_az az 0 {vdd*p_az}
vn_az az_b 0 {vdd*(1-p_az)}
vp_drive drive 0 {vdd*(1-p_az)}
vn_drive drive_b 0 {vdd*p_az}
vp_preset preset 0 0
vn_preset preset_b 0 {vdd}
vp_slow slow 0 {vdd*p_slow}
vn_slow slow_b 0 {vdd*(1-p_slow)}
