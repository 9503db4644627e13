capacitance of the summing node vg1 with a1 driving vc during the ramp
.include @HEADER@
.include @NETLIST@

vsupply vdda 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
vhigh high 0 {vddd}
vrefh vrefh 0 2.3
vrefl vrefl 0 1.0

* every node around vg1 is held, so the current into vg1 is its whole capacitance
vvc vc 0 @VC@
vvg1 vg1 0 @VCMI@ ac 1
va1n a1n 0 @VCMI@
vvg2 vg2 0 2.3
vramp ramp 0 1.65

xanalog vdda 0 ibias vrefh vrefl ramp vg2 vg2 a1amp vc vc vg1 a1n vcmi
+ 0 0 high high 0 0 high 0 high
+ high high 0 0 high high 0 high 0 0 high ramp_analog

.control
ac lin 1 1meg 1meg
let summing_farads = imag(-i(vvg1))/(2*pi*1e6)
print summing_farads
.endc
.end
