.subckt switch_reset a b on on_b vdda vssa

xmain a on_b b vdda sg13_hv_pmos w=2u l=0.4u
* about 5 kohm at vsg = 2.2 V, fast enough for the a2 loop and small in channel charge

xdummy_a a on a vdda sg13_hv_pmos w=1u l=0.4u
xdummy_b b on b vdda sg13_hv_pmos w=1u l=0.4u
* half width on each side, driven in antiphase, take back the channel charge that the main device releases

xlow a on b vssa sg13_hv_nmos w=2u l=0.45u
* for vg2 at vref_l, 0.9 V at ss, 0 C, 3.0 V, where the pmos does not conduct. it has no dummies: its charge
* moves only the start of the rising ramp, and the phase order that suits the pmos dummies would turn
* nmos dummies on before it turns off
.ends switch_reset
