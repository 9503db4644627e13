a2 offset in reset with the slope current steered into the ramp
.include @HEADER@
.include @NETLIST@

vsupply vdda 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
vhigh high 0 {vdd}
vrefh vrefh 0 2.3
vrefl vrefl 0 1.0
vvc vc 0 @VC@

xbias ibias a2_ib a1_ib vcmi vcas vdda 0 bias
xcore vdda 0 a2_ib vcas vcmi vrefh vrefl ramp vg2 vg2 vc vc vcmi vcmi
+ high 0 high 0 high 0 high 0 0 high 0 high high 0 0 high 0 high ramp_core

.control
op
let a2_offset = v(vg2) - v(vrefh)
print a2_offset
.endc
.end
