fast range: convergence, reference steps, linearity and supply current, falling and then rising
.include cells.spice
.include ../circuit/orrery_slope.spice
.include line.spice
.include stimulus.spice
.param vdd=3.3 vddd=1.2
.param first=2.425u period=2u reset=1.7u reset_rising=1.75u floor_cap=1p

vrange range_source 0 0

* falling periods 1 to 30, rising 31 to 54, falling again 55 to 60, then a restart from RST_N with
* DIR high and rising periods 61 to 66. the direction is taken at the resets of periods 30 and 54,
* and the steps land at the resets of periods 12, 18, 24 and 36, 42, 48
vdir dir_source 0 pwl(0 0 {first+29*period} 0 {first+29*period+1n} {vddd} {first+53*period} {vddd} {first+53*period+1n} 0
+ {restart+200n} 0 {restart+201n} {vddd})

* RST_N pulled low for 1 us in the reset of period 60, between clock edges
.param restart=122.3125u
vrestart restart_control 0 pwl(0 0 {restart} 0 {restart+1n} 1 {restart+1u} 1 {restart+1u+1n} 0)
srestart rst_n 0 restart_control 0 reset_pull
.model reset_pull sw vt=0.5 vh=0.1 ron=1 roff=1g
vrefh refh 0 pwl(0 2.3 {first+11*period+reset} 2.3 {first+11*period+reset+1n} 2.45 {first+17*period+reset} 2.45 {first+17*period+reset+1n} 2.0 {first+23*period+reset} 2.0 {first+23*period+reset+1n} 2.3
+ {first+35*period+reset_rising} 2.3 {first+35*period+reset_rising+1n} 2.45 {first+41*period+reset_rising} 2.45 {first+41*period+reset_rising+1n} 2.0 {first+47*period+reset_rising} 2.0 {first+47*period+reset_rising+1n} 2.3)
vrefl refl 0 pwl(0 1.0 {first+11*period+reset} 1.0 {first+11*period+reset+1n} 1.149 {first+17*period+reset} 1.149 {first+17*period+reset+1n} 0.9 {first+23*period+reset} 0.9 {first+23*period+reset+1n} 1.0
+ {first+35*period+reset_rising} 1.0 {first+35*period+reset_rising+1n} 1.149 {first+41*period+reset_rising} 1.149 {first+41*period+reset_rising+1n} 0.9 {first+47*period+reset_rising} 0.9 {first+47*period+reset_rising+1n} 1.0)

* ideal ramp of the same slope on the same count window, to show the simulator's own inl floor
cfloor floor 0 {floor_cap}
bfloor floor 0 i = v(cnt_en) > {vddd/2} ? 0.87u : 1m*(v(floor) - 2.3)

.save v(far) v(cnt_en) v(refh) v(refl) i(vmeas) v(floor)
.tran 10n 135.5u
.control
run
set filetype=binary
write fast.raw v(far) v(cnt_en) v(refh) v(refl) i(vmeas) v(floor)
.endc
.end
