fast range: convergence, reference steps, linearity and supply current
.include cells.spice
.include ../circuit/orrery_slope.spice
.include line.spice
.include stimulus.spice
.param vdd=3.3 vddd=1.2
.param first=2.425u period=2u reset=1.7u floor_cap=1p

vrange range_source 0 0
vdir dir_source 0 0
* steps land at the resets of periods 12, 18 and 24
vrefh refh 0 pwl(0 2.3 {first+11*period+reset} 2.3 {first+11*period+reset+1n} 2.45 {first+17*period+reset} 2.45 {first+17*period+reset+1n} 2.0 {first+23*period+reset} 2.0 {first+23*period+reset+1n} 2.3)
vrefl refl 0 pwl(0 1.0 {first+11*period+reset} 1.0 {first+11*period+reset+1n} 1.149 {first+17*period+reset} 1.149 {first+17*period+reset+1n} 0.9 {first+23*period+reset} 0.9 {first+23*period+reset+1n} 1.0)

* ideal ramp of the same slope on the same count window, to show the simulator's own inl floor
cfloor floor 0 {floor_cap}
bfloor floor 0 i = v(cnt_en) > {vddd/2} ? 0.87u : 1m*(v(floor) - 2.3)

.save v(far) v(cnt_en) v(refh) v(refl) i(vmeas) v(floor)
.tran 10n 62.5u
.control
run
set filetype=binary
write fast.raw v(far) v(cnt_en) v(refh) v(refl) i(vmeas) v(floor)
.endc
.end
