.subckt phase_shifters rst_l steer_l samp_top_l samp_bot_l xfer_l az_l drive_l preset_l slow_l
+ rst_lb steer_lb samp_top_lb samp_bot_lb xfer_lb az_lb drive_lb preset_lb slow_lb dir_l dir_lb
+ rst rst_b steer steer_b samp_top samp_top_b samp_bot samp_bot_b xfer xfer_b
+ az az_b drive drive_b preset preset_b slow slow_b dir dir_b steer_latch vdda vssa

* each phase and its complement from the sequencer go straight to a level shifter, because kit
* inverters for the complements added 36 transistors that every time point evaluates.
* the phases of switches with dummies use the ordered shifter, whose dummy line follows the main line.
* xfer keeps the buffered shifter, whose rising output leads, and the tgates the latch.
* steer's ordered shifter takes its inputs crossed, so that steer itself is its main line and steer_b
* follows it at both edges: the slope source's pmos pair makes before it breaks at the ramp's start,
* where vg2 and ramp sit together at the reset level, and breaks before it makes at the end, where
* they lie a span apart. steer and the latch's other node, steer_latch, drive the mirror's nmos pair,
* whose falling edges lead, so that pair breaks before it makes at both edges
xrst_shift rst_l rst_lb rst rst_b rst_latch vdda vssa level_shifter_ordered
xsteer_shift steer_lb steer_l steer_b steer steer_latch vdda vssa level_shifter_ordered
xsamp_top_shift samp_top_l samp_top_lb samp_top samp_top_b vdda vssa level_shifter_latch
xsamp_bot_shift samp_bot_l samp_bot_lb samp_bot samp_bot_b samp_bot_latch vdda vssa level_shifter_ordered
xxfer_shift xfer_l xfer_lb xfer xfer_b xfer_latch xfer_latch_b vdda vssa level_shifter
xaz_shift az_l az_lb az az_b az_latch vdda vssa level_shifter_ordered
xdrive_shift drive_l drive_lb drive drive_b drive_latch vdda vssa level_shifter_ordered
xpreset_shift preset_l preset_lb preset preset_b preset_latch vdda vssa level_shifter_ordered
xslow_shift slow_l slow_lb slow slow_b vdda vssa level_shifter_latch
xdir_shift dir_l dir_lb dir dir_b vdda vssa level_shifter_latch

.ends phase_shifters
