vc step that the switch network leaves in a normal period and in an auto-zero period
.include @HEADER@
.include @NETLIST@
.include @CORE@

vsupply vdda 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
vrefh vrefh 0 2.3
vrefl vrefl 0 1.0

* the ramp is held at vref_l, so the transfer carries no signal and only switch charge moves vc;
* reset stays closed and the slope current stays in the ramp
vramp ramp 0 1.0
vhigh high 0 {vdd}

* hold and reset phases of the fast range, written by the characterisation
@PHASES@

xcore vdda 0 ibias vrefh vrefl ramp vg2 vg2 a1out a1out vc vg1 a1n
+ high 0 high 0 samp_top samp_top_b samp_bot samp_bot_b xfer xfer_b
+ az az_b drive drive_b preset preset_b 0 high core

.control
tran 1n @STOP@
@MEASURES@
.endc
.end
