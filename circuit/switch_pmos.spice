.subckt switch_pmos a b on on_b vdda

xmain a on_b b vdda sg13_hv_pmos w=2u l=0.4u
* about 5 kohm at vsg = 2.2 V, fast enough for the a1 loop and small in channel charge

xdummy_a a on a vdda sg13_hv_pmos w=1u l=0.4u
xdummy_b b on b vdda sg13_hv_pmos w=1u l=0.4u
* half width on each side, driven in antiphase, take back the channel charge that the main device releases
.ends switch_pmos
