fast range at the edges of the reference ranges: linearity at two reference pairs in one run
.include cells.spice
.include ../circuit/orrery_slope.spice
.include line.spice
.include stimulus.spice
.param vdd=3.3 vddd=1.2
.param first=2.425u period=2u reset=1.7u
* the narrowest spans, 2.000/1.000 V and 2.000/0.900 V, unless a row sets other references
.param ref_high=2.0 ref_low=1.0 ref_low_then=0.9

vrange range_source 0 0
vdir dir_source 0 0

* ref_high/ref_low from power-up through period 4, then ref_high/ref_low_then from the reset of period 4
vrefh refh 0 {ref_high}
vrefl refl 0 pwl(0 {ref_low} {first+3*period+reset} {ref_low} {first+3*period+reset+1n} {ref_low_then})

.save v(far) v(cnt_en) v(refh) v(refl)
.tran 10n 16.2u
.control
run
set filetype=binary
write fast_span.raw v(far) v(cnt_en) v(refh) v(refl)
.endc
.end
