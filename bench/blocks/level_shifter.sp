level shifters from the sequencer's 1.2 V lines to VDDA, each loaded as in the generator
.include ../../circuit/level_shifter.spice
.include ../../circuit/level_shifter_latch.spice
.include ../../circuit/level_shifter_ordered.spice
.include ../../circuit/switch_pmos.spice
.include ../../circuit/switch_tgate.spice
.include ../../circuit/switch_wide.spice
.include ../../circuit/phase_timing.spice

.param vdd=3.3 vddd=1.2
.param edge={output_slew/0.8}
.param skew={max(max(max(abs(skew_rst), abs(skew_samp_bot)), max(abs(skew_az), abs(skew_drive))), max(max(abs(skew_preset), abs(skew_xfer)), max(abs(skew_steer), max(abs(skew_samp_top), abs(skew_slow)))))}
* a pmos switch whose source sits at up to 2.45 V conducts while its gate is below 1.9 V
.param turn_off=1.9

* supplies, one for each kind of shifter
vdda vdda 0 {vdd}
vdda_latch vdda_latch 0 {vdd}
vdda_ordered vdda_ordered 0 {vdd}
vnode node 0 2.4

* the sequencer's lines, each complement late by the worst skew and early by it
vin in 0 pulse(0 {vddd} 20n {edge} {edge} 200n 400n)
vinb_late inb_late 0 pulse({vddd} 0 {20n+skew} {edge} {edge} 200n 400n)
vinb_early inb_early 0 pulse({vddd} 0 {20n-skew} {edge} {edge} 200n 400n)

* buffered shifter with the transfer switches and the wire
xdut in inb_late out outb latch latch_b vdda 0 level_shifter
xdut_pmos node bot out outb vdda switch_pmos
xdut_tgate node top out outb vdda 0 switch_tgate
cdut out 0 20f
cdutb outb 0 20f
xearly in inb_early early earlyb early_latch early_latch_b vdda 0 level_shifter
xearly_pmos node bot early earlyb vdda switch_pmos
xearly_tgate node top early earlyb vdda 0 switch_tgate
cearly early 0 20f
cearlyb earlyb 0 20f

* latch with the range switches and the wire
xlatch in inb_late latch latchb vdda_latch 0 level_shifter_latch
xlatch_wide node cs latch latchb vdda 0 switch_wide
xlatch_tgate cs node latchb latch vdda 0 switch_tgate
clatch latch 0 20f
clatchb latchb 0 20f

* ordered shifter with the two auto-zero switches and the wire
xordered in inb_late ordered orderedb ordered_latch vdda_ordered 0 level_shifter_ordered
xordered_out node one ordered orderedb vdda switch_pmos
xordered_sum node two ordered orderedb vdda switch_pmos
cordered ordered 0 20f
corderedb orderedb 0 20f
xordered_early in inb_early ordered_early ordered_earlyb ordered_early_latch vdda_ordered 0 level_shifter_ordered
xordered_early_out node one ordered_early ordered_earlyb vdda switch_pmos
xordered_early_sum node two ordered_early ordered_earlyb vdda switch_pmos
cordered_early ordered_early 0 20f
cordered_earlyb ordered_earlyb 0 20f

.tran 0.02n 600n

* delays from the 50 % point of in to the 50 % point of each output
.meas tran rise_delay trig v(in) val={vddd/2} rise=2 targ v(out) val={vdd/2} rise=2
.meas tran fall_delay trig v(in) val={vddd/2} fall=1 targ v(out) val={vdd/2} fall=1
.meas tran rise_delay_b trig v(in) val={vddd/2} fall=1 targ v(outb) val={vdd/2} rise=1
.meas tran fall_delay_b trig v(in) val={vddd/2} rise=2 targ v(outb) val={vdd/2} fall=2
.meas tran rise_edge trig v(out) val={0.1*vdd} rise=2 targ v(out) val={0.9*vdd} rise=2
.meas tran fall_edge trig v(out) val={0.9*vdd} fall=1 targ v(out) val={0.1*vdd} fall=1
.meas tran out_high find v(out) at=200n
.meas tran out_low find v(out) at=400n
.meas tran supply_in_high avg i(vdda) from=150n to=215n
.meas tran supply_in_low avg i(vdda) from=350n to=415n

* switch order: when in falls, the main line (outb) must pass turn_off before the dummy line (out)
.meas tran main_off when v(outb)={turn_off} rise=1
.meas tran dummy_on when v(out)={turn_off} fall=1
.meas tran early_main_off when v(earlyb)={turn_off} rise=1
.meas tran early_dummy_on when v(early)={turn_off} fall=1

.meas tran latch_rise_delay trig v(in) val={vddd/2} rise=2 targ v(latch) val={vdd/2} rise=2
.meas tran latch_fall_delay trig v(in) val={vddd/2} fall=1 targ v(latch) val={vdd/2} fall=1
.meas tran latch_rise_edge trig v(latch) val={0.1*vdd} rise=2 targ v(latch) val={0.9*vdd} rise=2
.meas tran latch_fall_edge trig v(latch) val={0.9*vdd} fall=1 targ v(latch) val={0.1*vdd} fall=1
.meas tran latch_out_high find v(latch) at=200n
.meas tran latch_out_low find v(latch) at=400n
.meas tran latch_supply_in_high avg i(vdda_latch) from=150n to=215n
.meas tran latch_supply_in_low avg i(vdda_latch) from=350n to=415n

.meas tran ordered_rise_delay trig v(in) val={vddd/2} rise=2 targ v(ordered) val={vdd/2} rise=2
.meas tran ordered_fall_delay trig v(in) val={vddd/2} fall=1 targ v(ordered) val={vdd/2} fall=1
.meas tran ordered_rise_delay_b trig v(in) val={vddd/2} fall=1 targ v(orderedb) val={vdd/2} rise=1
.meas tran ordered_fall_delay_b trig v(in) val={vddd/2} rise=2 targ v(orderedb) val={vdd/2} fall=2
.meas tran ordered_out_high find v(ordered) at=200n
.meas tran ordered_out_low find v(ordered) at=400n
.meas tran ordered_supply_in_high avg i(vdda_ordered) from=150n to=215n
.meas tran ordered_supply_in_low avg i(vdda_ordered) from=350n to=415n
.meas tran ordered_main_off when v(orderedb)={turn_off} rise=1
.meas tran ordered_dummy_on when v(ordered)={turn_off} fall=1
.meas tran ordered_early_main_off when v(ordered_earlyb)={turn_off} rise=1
.meas tran ordered_early_dummy_on when v(ordered_early)={turn_off} fall=1

.meas tran rise_delay_ns param='rise_delay*1e9'
.meas tran fall_delay_ns param='fall_delay*1e9'
.meas tran rise_delay_b_ns param='rise_delay_b*1e9'
.meas tran fall_delay_b_ns param='fall_delay_b*1e9'
.meas tran rise_edge_ns param='rise_edge*1e9'
.meas tran fall_edge_ns param='fall_edge*1e9'
.meas tran idle_in_high_na param='-supply_in_high*1e9'
.meas tran idle_in_low_na param='-supply_in_low*1e9'
.meas tran order_ns param='min(dummy_on - main_off, early_dummy_on - early_main_off)*1e9'
.meas tran latch_rise_delay_ns param='latch_rise_delay*1e9'
.meas tran latch_fall_delay_ns param='latch_fall_delay*1e9'
.meas tran latch_rise_edge_ns param='latch_rise_edge*1e9'
.meas tran latch_fall_edge_ns param='latch_fall_edge*1e9'
.meas tran latch_idle_in_high_na param='-latch_supply_in_high*1e9'
.meas tran latch_idle_in_low_na param='-latch_supply_in_low*1e9'
.meas tran ordered_rise_delay_ns param='ordered_rise_delay*1e9'
.meas tran ordered_fall_delay_ns param='ordered_fall_delay*1e9'
.meas tran ordered_rise_delay_b_ns param='ordered_rise_delay_b*1e9'
.meas tran ordered_fall_delay_b_ns param='ordered_fall_delay_b*1e9'
.meas tran ordered_idle_in_high_na param='-ordered_supply_in_high*1e9'
.meas tran ordered_idle_in_low_na param='-ordered_supply_in_low*1e9'
.meas tran ordered_order_ns param='min(ordered_dummy_on - ordered_main_off, ordered_early_dummy_on - ordered_early_main_off)*1e9'

.end
