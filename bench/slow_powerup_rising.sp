slow range from power-up with DIR high, the rising ramp
.include cells.spice
.include ../circuit/orrery_slope.spice
.include line.spice
.include stimulus.spice
.param vdd=3.3 vddd=1.2

vrange range_source 0 {vddd}
vdir dir_source 0 {vddd}
vrefh refh 0 2.3
vrefl refl 0 1.0

.save v(far) v(cnt_en) v(refh) v(refl) i(vmeas)
.tran 10n 483u
.control
run
set filetype=binary
write slow_powerup_rising.raw v(far) v(cnt_en) v(refh) v(refl) i(vmeas)
.endc
.end
