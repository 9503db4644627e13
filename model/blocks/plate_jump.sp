share of the jump of cf's bottom plate onto the held ramp that the rising transfer keeps, fast range
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuit/core.spice
.include @ROOT@/circuit/phase_timing.spice
.include @SEQUENCER@

vsupply vdda 0 {vdd}
vlogic vddd 0 {vddd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
vrefh vrefh 0 pwl(@STEPS_VREFH@)
vrefl vrefl 0 1.0

* the clock's rising edges fall half a period away from the reset release
vclock clock_source 0 pulse(0 {vddd} 25n 1n 1n 24n 50n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 2u 0 2.001u {vddd})
rreset reset_source rst_n 50
vrange range 0 0
vdir dir 0 {vddd}
vdir_b dir_b 0 0

xsequencer clk rst_n range dir cnt_en
+ rst_l steer_l samp_top_l samp_bot_l xfer_l az_l drive_l preset_l slow_l
+ rst_lb steer_lb samp_top_lb samp_bot_lb xfer_lb az_lb drive_lb preset_lb slow_lb dir_l dir_lb sequencer_cosim
ccount cnt_en 0 50f

* dir high, reset closed and the slope current in the ramp, as in the switch-charge run. the ramp
* source and vref_h take the same new level in each period's ramp, so the held ramp meets vref_h in
* transfer and only the plate's jump from the last transfer's vref_h onto the held ramp moves vc
vramp ramp 0 pwl(@STEPS_VREFH@)
xcore vdda 0 ibias vrefh vrefl ramp vg2 vg2 a1out a1out vc vg1 a1n
+ vddd vddd samp_top_l samp_bot_l xfer_l az_l drive_l preset_l 0
+ 0 0 samp_top_lb samp_bot_lb xfer_lb az_lb drive_lb preset_lb vddd dir dir_b core

.control
tran 10n @STOP@
@MEASURES@
.endc
.end
