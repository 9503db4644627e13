slow range through a step that moves the span by 200 mV, for the model's agreement and slow-range INL
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuit/core.spice
.include @ROOT@/circuit/phase_timing.spice
.include @SEQUENCER@
.include @ROOT@/circuit/orrery_slope.spice
.include @ROOT@/bench/line.spice
.include @ROOT@/bench/stimulus.spice
.param first=2.425u period=2u slow_period=40u slow_reset=36.2u

* four fast periods, the range taken at the reset of period 4, then slow period 5 (the converged
* ramp) and the step at its reset, with 8 slow periods after it
vrange range_source 0 pwl(0 0 {first+3*period} 0 {first+3*period+1n} {vddd})
vdir dir_source 0 0
vrefh refh 0 pwl(0 2.3 {first+4*period+slow_reset} 2.3 {first+4*period+slow_reset+1n} 2.0)
vrefl refl 0 pwl(0 1.0 {first+4*period+slow_reset} 1.0 {first+4*period+slow_reset+1n} 0.9)

.save v(far) v(cnt_en) v(refh) v(refl)
.tran 10n 366.6u
.control
run
set filetype=binary
write agreement_slow.raw v(far) v(cnt_en) v(refh) v(refl)
.endc
.end
