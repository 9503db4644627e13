whole generator through both ranges and back
.include cells.spice
.include ../circuit/orrery_slope.spice
.include line.spice
.include stimulus.spice
.param vdd=3.3 vddd=1.2
.param first=2.425u period=2u slow_period=40u

* fast periods 1 to 15, slow 16 to 19, fast 20 to 29
vrange range_source 0 pwl(0 0 {first+14*period} 0 {first+14*period+1n} {vddd} {first+15*period+3*slow_period} {vddd} {first+15*period+3*slow_period+1n} 0)
vrefh refh 0 2.3
vrefl refl 0 1.0

.save v(far) v(cnt_en) v(refh) v(refl) i(vmeas)
.tran 10n 212.5u
.control
run
set filetype=binary
write sequence.raw v(far) v(cnt_en) v(refh) v(refl) i(vmeas)
.endc
.end
