headroom of a2's output stack and the slope source at the top of the ramp
.include cells.spice
.param vdd=3.3
.param vrefh_level=2.45

vsupply vdda 0 {vdd}
ibias vdda ibias 10u
xbias ibias a2_ib a1_ib vcmi vcas vdda 0 bias

* a2 in reset, its output on vref_h
vrefh vrefh 0 {vrefh_level}
vdir dir 0 0
vdir_b dir_b 0 {vdd}
xa2 vrefh vrefh ramp ramp a2_ib cn dir dir_b vdda 0 a2

* slope source into vg2 at vref_h, as a2 holds it during the ramp
vvc vc 0 {vdd-0.9}
vvg2 vg2 0 {vrefh_level}
vsteer steer 0 0
vsteer_b steer_b 0 {vdd}
vheld held 0 1.0
xslope vc vcas vg2 held mirror steer steer_b dir dir_b vdda slope_source

.control
* slope current of the widest span, 1.45 V over 30 clocks on the fast c3 of 1 pF
dc vvc 1.0 3.0 1m
meas dc vc_ramp when i(vvg2)=0.967u
set vc_ramp = "$&vc_ramp"
alter vvc dc = $vc_ramp
op
let top_mv = @n.xa2.xtop2.nsg13_hv_pmos[vsat]*1000
let cascode_mv = @n.xa2.xcp2.nsg13_hv_pmos[vsat]*1000
let source_mv = @n.xslope.xms.nsg13_hv_pmos[vsat]*1000
let slope_cascode_mv = @n.xslope.xmcas.nsg13_hv_pmos[vsat]*1000
let headroom_mv = min(min(top_mv, cascode_mv), min(source_mv, slope_cascode_mv))
echo "top_mv = $&top_mv"
echo "cascode_mv = $&cascode_mv"
echo "source_mv = $&source_mv"
echo "slope_cascode_mv = $&slope_cascode_mv"
echo "headroom_mv = $&headroom_mv"
echo "ramp_v = $&v(ramp)"
echo "vc_ramp = $vc_ramp"
.endc
.end
