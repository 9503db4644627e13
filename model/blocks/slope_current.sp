slope current into vg2 against vc and vref_h, with the bias's cascode gate
.include @HEADER@
.include @NETLIST@

vsupply vdda 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
vhigh high 0 {vddd}
vrefh vrefh 0 2.3
vrefl vrefl 0 1.0

* ramp window: current steered into vg2, which a2 would hold at vref_h
vvc vc 0 {vdd-1.0}
vvg2 vg2 0 2.3
vramp ramp 0 1.0

xanalog vdda 0 ibias vrefh vrefl ramp vg2 vg2 a1amp vc vc vcmi vcmi vcmi
+ 0 0 high high 0 0 high 0 0
+ high high 0 0 high high 0 high high 0 high ramp_analog

.control
dc vvc @VC_LOW@ @VC_HIGH@ 2m vvg2 2.0 2.45 0.15
wrdata slope_current.txt i(vvg2) v(vg2)
op
print v(vcmi)
.endc
.end
