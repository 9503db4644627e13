a2 offset in reset with the slope current steered into the ramp, either direction
.include @HEADER@
.include @NETLIST@

vsupply vdda 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
vhigh high 0 {vddd}
vrefh vrefh 0 2.3
vrefl vrefl 0 1.0
vvc vc 0 @VC@
vdir dir 0 {@DIR@*vddd}
vdir_b dir_b 0 {(1-@DIR@)*vddd}

xanalog vdda 0 ibias vrefh vrefl ramp vg2 vg2 a1amp vc vc vcmi vcmi vcmi
+ high high high high 0 0 high 0 0
+ 0 0 0 0 high high 0 high high dir dir_b ramp_analog

.control
op
let a2_offset = v(vg2) - v(@REFERENCE@)
print a2_offset
.endc
.end
