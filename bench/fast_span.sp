fast range at the narrowest reference spans: linearity at 2.000/1.000 V and 2.000/0.900 V
.include cells.spice
.include ../circuit/orrery_slope.spice
.include line.spice
.include stimulus.spice
.param vdd=3.3 vddd=1.2
.param first=2.425u period=2u reset=1.7u

vrange range_source 0 0
vdir dir_source 0 0

* 2.000/1.000 V from power-up through period 4, then 2.000/0.900 V from the reset of period 4
vrefh refh 0 2.0
vrefl refl 0 pwl(0 1.0 {first+3*period+reset} 1.0 {first+3*period+reset+1n} 0.9)

.save v(far) v(cnt_en) v(refh) v(refl)
.tran 10n 16.2u
.control
run
set filetype=binary
write fast_span.raw v(far) v(cnt_en) v(refh) v(refl)
.endc
.end
