.subckt a2 inp inn out ib vdda vssa

* bias from ib
xnref ib ib vssa vssa sg13_hv_nmos w=5u l=2u $ 20 uA reference from the bias, long for mirror accuracy
xntail tail ib vssa vssa sg13_hv_nmos w=100u l=2u ng=8 $ 20x, 400 uA tail sets slew into the line and the ramp's start
xnleg1 bp ib vssa vssa sg13_hv_nmos w=5u l=2u $ 20 uA into the top gate diode
xnleg2 cp ib vssa vssa sg13_hv_nmos w=5u l=2u $ 20 uA into the pmos cascode bias
xpd bp bp vdda vdda sg13_hv_pmos w=22u l=1u $ 1/22 of a top source
xpleg cn bp vdda vdda sg13_hv_pmos w=22u l=1u $ 20 uA into the nmos cascode bias

* pmos cascode gate
xpx cpx cp vdda vdda sg13_hv_pmos w=8u l=1.4u $ triode, drops about 0.18 V, so the top sources and the cascodes each keep 70 mV over vdsat at a 2.45 V output, 3.0 V, 70 C
xpy cp cp cpx vdda sg13_hv_pmos w=50u l=1u $ 1/12 of a pmos cascode, same density

* nmos cascode gate
xny cn cn cnx vssa sg13_hv_nmos w=8.6u l=2u $ 1/14 of an nmos cascode
xnx cnx cn vssa vssa sg13_hv_nmos w=1.3u l=2u $ triode, sets about 0.3 V across the bottom mirror

* input pair
xin1 f1 inp tail vssa sg13_hv_nmos w=240u l=1u ng=8 $ weak inversion at 200 uA a side, l=1u for fold node resistance
xin2 f2 inn tail vssa sg13_hv_nmos w=240u l=1u ng=8 $ matched to xin1

* top current sources
xtop1 f1 bp vdda vdda sg13_hv_pmos w=480u l=1u ng=12 $ 22x the diode, wide for a low vdsat at ss
xtop2 f2 bp vdda vdda sg13_hv_pmos w=480u l=1u ng=12 $ matched to xtop1

* pmos cascodes
xcp1 m1 cp f1 vdda sg13_hv_pmos w=600u l=1u ng=8 $ low vdsat so the output reaches 2.5 V at 3.0 V supply
xcp2 out cp f2 vdda sg13_hv_pmos w=600u l=1u ng=8 $ matched to xcp1

* nmos cascoded mirror
xcn1 m1 cn b1 vssa sg13_hv_nmos w=120u l=2u ng=4 $ l=2u for output resistance at the 0.8 V end
xcn2 out cn b2 vssa sg13_hv_nmos w=120u l=2u ng=4 $ matched to xcn1
xbot1 b1 m1 vssa vssa sg13_hv_nmos w=120u l=2u ng=8 $ long for output resistance and matching
xbot2 b2 m1 vssa vssa sg13_hv_nmos w=120u l=2u ng=8 $ matched to xbot1
.ends a2
