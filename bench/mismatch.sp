fast range end point with mismatch, falling and then rising
.include cells.spice
.include ../circuit/orrery_slope.spice
.include line.spice
.include stimulus.spice
.param vdd=3.3 vddd=1.2
.param first=2.425u period=2u

vrange range_source 0 0
* rising from period 6, the direction being taken at the reset of period 5
vdir dir_source 0 pwl(0 0 {first+4*period} 0 {first+4*period+1n} {vddd})
vrefh refh 0 2.3
vrefl refl 0 1.0

.save v(far) v(cnt_en) v(refh) v(refl) i(vmeas)
.tran 10n 20.5u
.control
run
set filetype=binary
write mismatch.raw v(far) v(cnt_en) v(refh) v(refl) i(vmeas)
.endc
.end
