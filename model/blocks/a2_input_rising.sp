a2's input against the ramp level, and its lag as an integrator, rising ramp, slope current steered into the ramp
.include @HEADER@
.include @NETLIST@
.include @ROOT@/bench/line.spice

vsupply vdda 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
vhigh high 0 {vddd}
vrefh vrefh 0 2.3
vrefl vrefl 0 1.0
vvc vc 0 @VC@
vslow slow_l 0 {@SLOW@*vddd}
vslow_b slow_lb 0 {@SLOW_B@*vddd}

* reset open, dir high. the current drawn out of vg2 arrives through 10 Mohm from the ramp, so the
* ramp settles that far above vg2 at dc, as c3's charge sets it in a ramp, and c3 integrates it
* above 1 MHz
rlevel vg2 ramp 10meg
ilevel 0 vg2 dc 0 ac 1

xanalog vdda 0 ibias vrefh vrefl ramp vg2 vg2 a1amp vc vc vcmi vcmi vcmi
+ 0 high high high 0 0 high 0 slow_l
+ high 0 0 0 high high 0 high slow_lb high 0 ramp_analog
xline ramp far 0 column_line

.control
@SWEEP@
alter ilevel dc = -80n
ac lin 1 @FREQUENCY@ @FREQUENCY@
let ramp_real = real(v(ramp))
let ramp_imag = imag(v(ramp))
print ramp_real ramp_imag
.endc
.end
