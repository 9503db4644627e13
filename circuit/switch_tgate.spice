.subckt switch_tgate a b on on_b vdda vssa

xmn a on b vssa sg13_hv_nmos w=2u l=0.45u
xmp a on_b b vdda sg13_hv_pmos w=4u l=0.4u
* pmos twice the nmos width for similar conductance and roughly cancelling charge
.ends switch_tgate
