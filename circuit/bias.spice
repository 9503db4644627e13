.subckt bias ibias a2_ib a1_ib vcmi vcas vdda vssa

* reference diode
xmref ibias ibias vssa vssa sg13_hv_nmos w=10u l=20u
* large and in strong inversion (vgs near 1.2 V) for low 1/f noise, which xmn_rep carries into vcmi
* and a1 onto the slope source's gate. every nmos on ibias has l=20u so the mirror ratios hold

* pmos mirror for the amplifier bias currents
xmn1 pgate ibias vssa vssa sg13_hv_nmos w=10u l=20u
xmpd pgate pgate vdda vdda sg13_hv_pmos w=8u l=2u
xmp_a2 a2_ib pgate vdda vdda sg13_hv_pmos w=16u l=2u
* 20 uA into a2's bias diode, so a2 runs at twice its first current. the drawn core's wiring
* slowed the ramp's start, which cost up to 1.03 LSB of fast inl at ff_hot at 10 uA
xmp_a1 a1_ib pgate vdda vdda sg13_hv_pmos w=8u l=2u
* 10 uA into a1's bias diode

* slope cascode gate
xmn_cas vcas ibias vssa vssa sg13_hv_nmos w=10u l=20u
xrcas vdda srccas vdda rppd w=0.5u l=16.7u
* same drop as the slope source's degeneration at 11.5 times its current
xmcas vcas vcas srccas srccas sg13_hv_pmos w=46u l=2.5u
* leaves ms and the slope cascode each about 70 mV over vdsat with vg2 at 2.45 V, 3.0 V, 70 C

* vcmi replica of the slope source at 184 times its current
xmn_rep vcmi ibias vssa vssa sg13_hv_nmos w=160u l=20u ng=16
* 160 uA, so vcmi is near 1.2 kohm and settles cf's return charge within the reset
xrrep vdda srcrep vdda rppd w=5u l=10.4u
* 100 kohm over 184 with the same sheet
xmrep vcmi vcmi srcrep srcrep sg13_hv_pmos w=442u l=1u ng=16
* the width over length of ms times 184 at a shorter length, to keep vcmi's own capacitance near 1.5 pF
.ends bias
