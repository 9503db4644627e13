* three fingers of one device, one drawn the other way round, a lone device, a capacitor and a shorted dummy capacitor
.subckt cell d g s b
X0 d g s b sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 s g d b sg13_hv_nmos ad=3p pd=8u as=1p ps=4u w=2u l=0.5u pre_layout=0
X2 d g s b sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X3 d g s b sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X4 d s cap_cmim l=5u w=5u
C0 d s 1.5e-15
X5 b b cap_cmim l=5u w=5u
.ends cell
