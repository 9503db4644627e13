fast range with VREF_H at its top: linearity at 2.450/1.150 V and 2.450/1.000 V
.include cells.spice
.include ../circuit/orrery_slope.spice
.include line.spice
.include stimulus.spice
.param vdd=3.3 vddd=1.2
.param first=2.425u period=2u reset=1.7u

vrange range_source 0 0
vdir dir_source 0 0

* 2.450/1.150 V from power-up through period 5, then 2.450/1.000 V from the reset of period 5
vrefh refh 0 2.45
vrefl refl 0 pwl(0 1.15 {first+4*period+reset} 1.15 {first+4*period+reset+1n} 1.0)

.save v(far) v(cnt_en) v(refh) v(refl)
.tran 10n 22.2u
.control
run
set filetype=binary
write fast_top.raw v(far) v(cnt_en) v(refh) v(refl)
.endc
.end
