# phase pairs side by side, in the order of the level shifter row, on the edge that faces it
set_io_pin_constraint -group -order -region top:* -pin_names {
    rst rst_n_out steer steer_n samp_top samp_top_n samp_bot samp_bot_n xfer xfer_n
    az az_n drive drive_n preset preset_n slow slow_n dir dir_n cnt_en
}
set_io_pin_constraint -region bottom:* -pin_names {clk rst_n range_i dir_i}
