slow range after fast convergence: end point, loop gain and 12-bit linearity, falling and then rising
.include cells.spice
.include ../circuit/orrery_slope.spice
.include line.spice
.include stimulus.spice
.param vdd=3.3 vddd=1.2
.param first=2.425u period=2u slow_period=40u slow_reset=36.2u floor_cap=24p

* the range is taken at the reset of period 4
vrange range_source 0 pwl(0 0 {first+3*period} 0 {first+3*period+1n} {vddd})
* rising from slow period 6 (period 10), the direction being taken at the reset of period 9
vdir dir_source 0 pwl(0 0 {first+4*period+4*slow_period} 0 {first+4*period+4*slow_period+1n} {vddd})
vrefh refh 0 pwl(0 2.0 {first+4*period+slow_reset} 2.0 {first+4*period+slow_reset+1n} 2.3)
vrefl refl 0 pwl(0 0.9 {first+4*period+slow_reset} 0.9 {first+4*period+slow_reset+1n} 1.0)

* ideal ramp of the same slope on the same count window, to show the simulator's own inl floor
cfloor floor 0 {floor_cap}
bfloor floor 0 i = v(cnt_en) > {vddd/2} ? 0.87u : 1m*(v(floor) - 2.3)

.save v(far) v(cnt_en) v(refh) v(refl) i(vmeas) v(floor)
.tran 10n 290.5u
.control
run
set filetype=binary
write slow.raw v(far) v(cnt_en) v(refh) v(refl) i(vmeas) v(floor)
.endc
.end
