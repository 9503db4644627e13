fast range through a step that moves the span by 200 mV, for the model's agreement
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuit/core.spice
.include @ROOT@/circuit/phase_timing.spice
.include @SEQUENCER@
.include @ROOT@/circuit/orrery_slope.spice
.include @ROOT@/bench/line.spice
.include @ROOT@/bench/stimulus.spice
.param first=2.425u period=2u reset=1.7u

* the step lands at the reset of period 6, and 8 periods follow it
vrange range_source 0 0
vdir dir_source 0 0
vrefh refh 0 pwl(0 2.3 {first+5*period+reset} 2.3 {first+5*period+reset+1n} 2.0)
vrefl refl 0 pwl(0 1.0 {first+5*period+reset} 1.0 {first+5*period+reset+1n} 0.9)

.save v(far) v(cnt_en) v(refh) v(refl)
.tran 10n 30.5u
.control
run
set filetype=binary
write agreement.raw v(far) v(cnt_en) v(refh) v(refl)
.endc
.end
