bias alone at the corner: vcmi, vcas and the impedance of vcmi
.param vdd=3.3

vsupply vdda 0 {vdd}
ibias vdda ibias 10u
va2 a2_ib 0 1
va1 a1_ib 0 1
itest 0 vcmi dc 0 ac 1
xdut ibias a2_ib a1_ib vcmi vcas vdda 0 bias

.control
op
let vcmi_v = v(vcmi)
let vcas_v = v(vcas)
echo "vcmi_v = $&vcmi_v"
echo "vcas_v = $&vcas_v"
ac dec 10 1k 100meg
let impedance = mag(v(vcmi))
meas ac vcmi_ohm find impedance at=1e6
.endc
.end
