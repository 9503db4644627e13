both level shifters from the 1.2 V logic to VDDA, 100 fF on each output

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../circuit/level_shifter.spice
.include ../../circuit/level_shifter_latch.spice

.param vdd=3.3 vddd=1.2
.option method=gear reltol=1e-4

* supplies, one for each shifter
vdda vdda 0 {vdd}
vdda_latch vdda_latch 0 {vdd}
vddd vddd 0 {vddd}

* logic drive, as in the top level
vsource source 0 pulse(0 {vddd} 20n 1n 1n 200n 400n)
rsource source drive 50
xfirst inb drive vddd 0 sg13g2_inv_1
xsecond in inb vddd 0 sg13g2_inv_1

xdut in inb out outb vdda 0 level_shifter
cout out 0 100f
coutb outb 0 100f

xlatch in inb latch latchb vdda_latch 0 level_shifter_latch
clatch latch 0 100f
clatchb latchb 0 100f

.tran 0.05n 600n

* delays from the 50 % point of in to the 50 % point of each output
.meas tran rise_delay trig v(in) val={vddd/2} rise=2 targ v(out) val={vdd/2} rise=2
.meas tran fall_delay trig v(in) val={vddd/2} fall=1 targ v(out) val={vdd/2} fall=1
.meas tran rise_delay_b trig v(in) val={vddd/2} fall=1 targ v(outb) val={vdd/2} rise=1
.meas tran fall_delay_b trig v(in) val={vddd/2} rise=2 targ v(outb) val={vdd/2} fall=2

* edges, 10 to 90 %
.meas tran rise_edge trig v(out) val={0.1*vdd} rise=2 targ v(out) val={0.9*vdd} rise=2
.meas tran fall_edge trig v(out) val={0.9*vdd} fall=1 targ v(out) val={0.1*vdd} fall=1
.meas tran rise_edge_b trig v(outb) val={0.1*vdd} rise=1 targ v(outb) val={0.9*vdd} rise=1
.meas tran fall_edge_b trig v(outb) val={0.9*vdd} fall=2 targ v(outb) val={0.1*vdd} fall=2

* settled levels and VDDA current, in high and in low
.meas tran out_high find v(out) at=200n
.meas tran out_low find v(out) at=400n
.meas tran outb_high find v(outb) at=400n
.meas tran outb_low find v(outb) at=200n
.meas tran supply_in_high avg i(vdda) from=150n to=215n
.meas tran supply_in_low avg i(vdda) from=350n to=415n

.meas tran rise_delay_ns param='rise_delay*1e9'
.meas tran fall_delay_ns param='fall_delay*1e9'
.meas tran rise_delay_b_ns param='rise_delay_b*1e9'
.meas tran fall_delay_b_ns param='fall_delay_b*1e9'
.meas tran rise_edge_ns param='rise_edge*1e9'
.meas tran fall_edge_ns param='fall_edge*1e9'
.meas tran rise_edge_b_ns param='rise_edge_b*1e9'
.meas tran fall_edge_b_ns param='fall_edge_b*1e9'
.meas tran idle_in_high_na param='-supply_in_high*1e9'
.meas tran idle_in_low_na param='-supply_in_low*1e9'

* the same for the latch
.meas tran latch_rise_delay trig v(in) val={vddd/2} rise=2 targ v(latch) val={vdd/2} rise=2
.meas tran latch_fall_delay trig v(in) val={vddd/2} fall=1 targ v(latch) val={vdd/2} fall=1
.meas tran latch_rise_delay_b trig v(in) val={vddd/2} fall=1 targ v(latchb) val={vdd/2} rise=1
.meas tran latch_fall_delay_b trig v(in) val={vddd/2} rise=2 targ v(latchb) val={vdd/2} fall=2

* edges, 10 to 90 %
.meas tran latch_rise_edge trig v(latch) val={0.1*vdd} rise=2 targ v(latch) val={0.9*vdd} rise=2
.meas tran latch_fall_edge trig v(latch) val={0.9*vdd} fall=1 targ v(latch) val={0.1*vdd} fall=1
.meas tran latch_rise_edge_b trig v(latchb) val={0.1*vdd} rise=1 targ v(latchb) val={0.9*vdd} rise=1
.meas tran latch_fall_edge_b trig v(latchb) val={0.9*vdd} fall=2 targ v(latchb) val={0.1*vdd} fall=2

* settled levels and VDDA current, in high and in low
.meas tran latch_supply_in_high avg i(vdda_latch) from=150n to=215n
.meas tran latch_supply_in_low avg i(vdda_latch) from=350n to=415n
.meas tran latch_out_high find v(latch) at=200n
.meas tran latch_out_low find v(latch) at=400n
.meas tran latch_outb_high find v(latchb) at=400n
.meas tran latch_outb_low find v(latchb) at=200n

.meas tran latch_rise_delay_ns param='latch_rise_delay*1e9'
.meas tran latch_fall_delay_ns param='latch_fall_delay*1e9'
.meas tran latch_rise_delay_b_ns param='latch_rise_delay_b*1e9'
.meas tran latch_fall_delay_b_ns param='latch_fall_delay_b*1e9'
.meas tran latch_rise_edge_ns param='latch_rise_edge*1e9'
.meas tran latch_fall_edge_ns param='latch_fall_edge*1e9'
.meas tran latch_rise_edge_b_ns param='latch_rise_edge_b*1e9'
.meas tran latch_fall_edge_b_ns param='latch_fall_edge_b*1e9'
.meas tran latch_idle_in_high_na param='-latch_supply_in_high*1e9'
.meas tran latch_idle_in_low_na param='-latch_supply_in_low*1e9'

.end
