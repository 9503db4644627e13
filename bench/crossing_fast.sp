fast range at a crossing: convergence from power-up, then one reference step for the loop gain
.include cells.spice
.include ../circuit/orrery_slope.spice
.include line.spice
.include stimulus.spice
.param vdd=3.3 vddd=1.2
.param vrefh=2.3 vrefl=1.0 vrefh_after=2.3 vrefl_after=1.12
.param first=2.425u period=2u reset=1.7u

* the step lands at the reset of period 7
vrange range_source 0 0
vdir dir_source 0 0
vrefh refh 0 pwl(0 {vrefh} {first+6*period+reset} {vrefh} {first+6*period+reset+1n} {vrefh_after})
vrefl refl 0 pwl(0 {vrefl} {first+6*period+reset} {vrefl} {first+6*period+reset+1n} {vrefl_after})

.save v(far) v(cnt_en) v(refh) v(refl) i(vmeas)
.tran 10n 28.5u
.control
run
set filetype=binary
write crossing_fast.raw v(far) v(cnt_en) v(refh) v(refl) i(vmeas)
.endc
.end
