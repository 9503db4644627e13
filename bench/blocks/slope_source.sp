slope source alone: current against vc and K at a 1.3 V span

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../../circuit/slope_source.spice

.param vdd=3.3

vsupply vdda 0 {vdd}
vgate vc 0 2.38
vcascode vcas 0 2.23
vvirtual vg2 0 2.3
vhold ramp 0 1.0
vsteer steer 0 0
vsteer_b steer_b 0 {vdd}
xdut vc vcas vg2 ramp steer steer_b vdda slope_source

.control
dc vgate 1.8 2.8 1m
let slope_current = abs(i(vvirtual))
meas dc vc_nominal find v(vc) when slope_current=0.87e-6
let k = abs(deriv(slope_current))/slope_current*1.3
meas dc k_span find k at=vc_nominal
.endc
.end
