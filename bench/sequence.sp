whole generator through both ranges and back
.include cells.spice
.include ../circuit/orrery_slope.spice
.include line.spice
.include stimulus.spice
.param vdd=3.3 vddd=1.2
.param first=2.425u period=2u slow_period=40u

* fast periods 1 to 6, slow 7 and 8, fast 9 to 12, and rising fast 13 to 16
vrange range_source 0 pwl(0 0 {first+5*period} 0 {first+5*period+1n} {vddd} {first+6*period+slow_period} {vddd} {first+6*period+slow_period+1n} 0)
vdir dir_source 0 pwl(0 0 {first+9*period+2*slow_period} 0 {first+9*period+2*slow_period+1n} {vddd})
vrefh refh 0 2.3
vrefl refl 0 1.0

.save v(far) v(cnt_en) v(refh) v(refl) i(vmeas)
.tran 10n 110.5u
.control
run
set filetype=binary
write sequence.raw v(far) v(cnt_en) v(refh) v(refl) i(vmeas)
.endc
.end
