* supplies and references
vsup vdda 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
vrh refh 0 {vrefh} ac 1
vrl refl 0 {vrefl}
rrh refh vrefh 1k
rrl refl vrefl 1k

* slow ramp configuration with a1 in drive
.include phases_dc.spice
xcore vdda 0 ibias vrefh vrefl ramp vg2 vg2 a1out a1out vc vg1 a1n
+ rst_l steer_l samp_top_l samp_bot_l xfer_l az_l drive_l preset_l slow_l
+ rst_lb steer_lb samp_top_lb samp_bot_lb xfer_lb az_lb drive_lb preset_lb slow_lb dir_l dir_lb core
xline ramp far 0 column_line

* operating point of the integrating configuration: 10 Mohm across c3 and a sink at vg2 that
* takes the slope current at dc only (its control is filtered at 1e-9 Hz), so the ramp
* rests mid-swing while the slope current still flows into vg2 in the noise analysis
rdc ramp vg2 10meg noisy=0
rfilter ramp held 1g noisy=0
cfilter held 0 1
* the sink saturates at 3 uA. unbounded, it pulled vg2 below ground until the nmos switches on vg2
* conducted and joined ramp to it, an operating point that held itself
bsink vg2 0 i=3u*tanh(20*(1.65 - v(held)))

* 10 Tohm from every node to ground, as in the loop benches, for the nodes that a direction leaves
* between two off devices
.option rshunt=1e13

* vc and vg1 take their dc level from 1 Gohm, as in the a1 loop bench
rdc_vc vc a1n 1g noisy=0
rdc_vg1 vg1 a1n 1g noisy=0

* these resistors exist only to give the bench an operating point, and the circuit has no such
* paths, so they are silent. noisy, the two 1 Gohm paths added 78 uV at typical
