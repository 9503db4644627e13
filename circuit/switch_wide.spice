.subckt switch_wide a b on_b vdda

xmain a on_b b vdda sg13_hv_pmos w=12u l=0.4u
* a few hundred ohm near 2.3 V, so the slow array's 23 pF discharges well within the reset
.ends switch_wide
