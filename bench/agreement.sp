fast range through a step that moves the span by 200 mV in each direction, for the model's agreement
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuit/core.spice
.include @ROOT@/circuit/phase_timing.spice
.include @SEQUENCER@
.include @ROOT@/circuit/orrery_slope.spice
.include @ROOT@/bench/line.spice
.include @ROOT@/bench/stimulus.spice
.param first=2.425u period=2u reset=1.7u reset_rising=1.725u

* the falling step lands at the reset of period 6, and 8 periods follow it. dir is taken at the
* reset of period 14, and the rising step lands at the reset of period 18, with 8 periods after it
vrange range_source 0 0
vdir dir_source 0 pwl(0 0 {first+13*period} 0 {first+13*period+1n} {vddd})
vrefh refh 0 pwl(0 2.3 {first+5*period+reset} 2.3 {first+5*period+reset+1n} 2.0
+ {first+17*period+reset_rising} 2.0 {first+17*period+reset_rising+1n} 2.3)
vrefl refl 0 pwl(0 1.0 {first+5*period+reset} 1.0 {first+5*period+reset+1n} 0.9
+ {first+17*period+reset_rising} 0.9 {first+17*period+reset_rising+1n} 1.0)

.save v(far) v(cnt_en) v(refh) v(refl)
.tran 10n 54.5u
.control
run
set filetype=binary
write agreement.raw v(far) v(cnt_en) v(refh) v(refl)
.endc
.end
