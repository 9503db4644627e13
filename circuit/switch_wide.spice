.subckt switch_wide a b on_b vdda

xmain a on_b b vdda sg13_hv_pmos w=12u l=0.4u
* a few hundred ohm near 2.3 V; it switches only inside a reset, while c3 is shorted, so its charge does not matter
.ends switch_wide
