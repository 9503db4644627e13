.subckt switch_wide a b on on_b vdda vssa

xmain a on_b b vdda sg13_hv_pmos w=12u l=0.4u
* a few hundred ohm near 2.3 V; it switches only inside a reset, while c3 is shorted, so its charge does not matter
xlow a on b vssa sg13_hv_nmos w=6u l=0.45u
* conducts where vg2 sits at vref_l, 0.9 V at ss, 0 C, 3.0 V, which the pmos does not
.ends switch_wide
