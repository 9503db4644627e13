switch charge on vc in the fast range, with the phases from the sequencer through the level shifters
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuit/core.spice
.include @ROOT@/circuit/phase_shifters.spice
.include @ROOT@/circuit/phase_timing.spice
.include @SEQUENCER@

vsupply vdda 0 {vdd}
vlogic vddd 0 {vddd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
vrefh vrefh 0 2.3
vrefl vrefl 0 1.0
vhigh high 0 {vdd}

* the clock's rising edges fall half a period away from the reset release
vclock clock_source 0 pulse(0 {vddd} 25n 1n 1n 24n 50n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 2u 0 2.001u {vddd})
rreset reset_source rst_n 50
vrange range 0 0

xsequencer clk rst_n range cnt_en
+ rst_l steer_l samp_top_l samp_bot_l xfer_l az_l drive_l preset_l slow_l
+ rst_lb steer_lb samp_top_lb samp_bot_lb xfer_lb az_lb drive_lb preset_lb slow_lb sequencer_cosim
ccount cnt_en 0 50f
xshifters rst_l steer_l samp_top_l samp_bot_l xfer_l az_l drive_l preset_l slow_l
+ rst_lb steer_lb samp_top_lb samp_bot_lb xfer_lb az_lb drive_lb preset_lb slow_lb
+ rst rst_b steer steer_b samp_top samp_top_b samp_bot samp_bot_b xfer xfer_b
+ az az_b drive drive_b preset preset_b slow slow_b vdda 0 phase_shifters

* the ramp is held at vref_l, so the transfer carries no signal and only switch charge moves vc.
* the reset, steering and range lines are tied at the core, reset closed and the slope current in
* the ramp, while their level shifters switch unloaded
vramp ramp 0 1.0
xcore vdda 0 ibias vrefh vrefl ramp vg2 vg2 a1out a1out vc vg1 a1n
+ high 0 high 0 samp_top samp_top_b samp_bot samp_bot_b xfer xfer_b
+ az az_b drive drive_b preset preset_b 0 high core

.control
tran 10n @STOP@
@MEASURES@
.endc
.end
