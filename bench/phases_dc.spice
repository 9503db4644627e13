vp_rst rst_l 0 {vddd*p_rst}
vn_rst rst_lb 0 {vddd*(1-p_rst)}
vp_steer steer_l 0 {vddd*p_steer}
vn_steer steer_lb 0 {vddd*(1-p_steer)}
vp_samp_top samp_top_l 0 {vddd*p_samp}
vn_samp_top samp_top_lb 0 {vddd*(1-p_samp)}
vp_samp_bot samp_bot_l 0 {vddd*p_samp}
vn_samp_bot samp_bot_lb 0 {vddd*(1-p_samp)}
vp_xfer xfer_l 0 {vddd*p_xfer}
vn_xfer xfer_lb 0 {vddd*(1-p_xfer)}
vp_az az_l 0 {vddd*p_az}
vn_az az_lb 0 {vddd*(1-p_az)}
vp_drive drive_l 0 {vddd*(1-p_az)}
vn_drive drive_lb 0 {vddd*p_az}
vp_preset preset_l 0 0
vn_preset preset_lb 0 {vddd}
vp_slow slow_l 0 {vddd*p_slow}
vn_slow slow_lb 0 {vddd*(1-p_slow)}
vp_dir dir_l 0 {vddd*p_dir}
vn_dir dir_lb 0 {vddd*(1-p_dir)}
