.include ../circuit/level_shifter.spice
.include ../circuit/level_shifter_latch.spice
.include ../circuit/level_shifter_ordered.spice
.include ../circuit/a2.spice
.include ../circuit/a1.spice
.include ../circuit/slope_source.spice
.include ../circuit/bias.spice
.include ../circuit/switch_pmos.spice
.include ../circuit/switch_tgate.spice
.include ../circuit/switch_wide.spice
.include ../circuit/switch_reset.spice
.include ../circuit/cf_select.spice
.include ../circuit/mirror.spice
.include ../circuit/cap_array.spice
.include ../circuit/ramp_analog.spice
.include ../circuit/core.spice
.include ../circuit/phase_shifters.spice
.include ../circuit/phase_timing.spice
.include ../circuit/sequencer_cosim.spice
