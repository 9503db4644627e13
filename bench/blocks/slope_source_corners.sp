slope source with the bias's cascode gate: vc for the loop's current and K at the corner's references
.include ../../circuit/slope_source.spice
.param vdd=3.3 vrefh=2.3 vrefl=1.0

* supply and bias
vsupply vdda 0 {vdd}
ibias vdda ibias 10u
va2 a2_ib 0 1
va1 a1_ib 0 1
xbias ibias a2_ib a1_ib vcmi vcas vdda 0 bias

* source into vg2 at VREF_H, hold branch on the ramp at VREF_L
vgate vc 0 2.38
vvirtual vg2 0 {vrefh}
vhold ramp 0 {vrefl}
vsteer steer 0 0
vsteer_b steer_b 0 {vdd}
xdut vc vcas vg2 ramp mirror steer steer_b 0 vdda vdda slope_source

* fast c3 of two kit units, so that the current follows the corner's capacitance
vprobe probe 0 dc 0 ac 1
xc3_0 probe 0 cap_cmim w=18.2u l=18.2u
xc3_1 probe 0 cap_cmim w=18.2u l=18.2u

.control
op
let span = v(vg2) - v(ramp)
ac lin 1 1meg 1meg
let c3 = abs(imag(i(vprobe)))/(2*pi*1e6)
* the loop settles where the slope current fills c3 over the fast ramp of 30 clocks
let target = c3*op1.span/1.5e-6
let c3_ff = c3*1e15
let islope_ua = target*1e6
echo "c3_ff = $&c3_ff"
echo "islope_ua = $&islope_ua"

* the sweep follows the supply, because vc for the narrowest span sits within 0.8 V of vdda
let stop = op1.v(vdda)
dc vgate 1.5 $&stop 1m
let slope_current = abs(i(vvirtual))
let excess = slope_current - ac1.target
meas dc vc_nominal find v(vc) when excess=0
let k = abs(deriv(slope_current))/slope_current*op1.span
meas dc k_span find k at=vc_nominal
.endc
.end
