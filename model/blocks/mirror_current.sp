mirror current out of vg2 against vc and vref_l, rising ramp, with the bias's cascode gate
.include @HEADER@
.include @NETLIST@

vsupply vdda 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
vhigh high 0 {vddd}
vrefh vrefh 0 2.3
vrefl vrefl 0 1.0

* ramp window, dir high: the slope current turned round by the mirror leaves vg2, which a2 would
* hold at vref_l
vvc vc 0 {vdd-1.0}
vvg2 vg2 0 1.0
vramp ramp 0 2.0

xanalog vdda 0 ibias vrefh vrefl ramp vg2 vg2 a1amp vc vc vcmi vcmi vcmi
+ 0 0 high high 0 0 high 0 0
+ high high 0 0 high high 0 high high high 0 ramp_analog

.control
dc vvc @VC_LOW@ @VC_HIGH@ 2m vvg2 @LEVELS@
wrdata mirror_current.txt i(vvg2) v(vg2)
.endc
.end
