slow range reference steps after fast convergence, with DIR high, the rising ramp
.include cells.spice
.include ../circuit/orrery_slope.spice
.include line.spice
.include stimulus.spice
.param vdd=3.3 vddd=1.2
.param first=2.425u period=2u slow_period=40u slow_reset=36.2u

vrange range_source 0 pwl(0 0 {first+3*period} 0 {first+3*period+1n} {vddd})
vdir dir_source 0 {vddd}
vrefh refh 0 pwl(0 2.3 {first+4*period+slow_reset} 2.3 {first+4*period+slow_reset+1n} 2.45 {first+4*period+3*slow_period+slow_reset} 2.45 {first+4*period+3*slow_period+slow_reset+1n} 2.0)
vrefl refl 0 pwl(0 1.0 {first+4*period+slow_reset} 1.0 {first+4*period+slow_reset+1n} 1.149 {first+4*period+3*slow_period+slow_reset} 1.149 {first+4*period+3*slow_period+slow_reset+1n} 0.9)

.save v(far) v(cnt_en) v(refh) v(refl) i(vmeas)
.tran 10n 330.5u
.control
run
set filetype=binary
write slow_steps_rising.raw v(far) v(cnt_en) v(refh) v(refl) i(vmeas)
.endc
.end
