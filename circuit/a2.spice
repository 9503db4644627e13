.subckt a2 inp inp_low inn out ib cn dir dir_b vdda vssa

* dir high turns the ramp round: the pmos pair takes over from the nmos pair, and the share of the
* top sources that the nmos tail returned is switched off, so a2 draws the same current either way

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

* input pair, falling ramp
xntail_on tail_pair dir_b tail vssa sg13_hv_nmos w=40u l=0.45u ng=4 $ off with dir high; drops 25 mV of the tail's 1 V
xin1 f1 inp tail_pair vssa sg13_hv_nmos w=240u l=1u ng=8 $ weak inversion at 200 uA a side, l=1u for fold node resistance
xin2 f2 inn tail_pair vssa sg13_hv_nmos w=240u l=1u ng=8 $ matched to xin1

* input pair, rising ramp, folded into the bottom mirror
xptail ptail bp vdda vdda sg13_hv_pmos w=432u l=1u ng=12 $ 400 uA like the nmos tail
xptail_on ptail_pair dir_b ptail vdda sg13_hv_pmos w=100u l=0.4u ng=4 $ on with dir high; in its drain, so the tail keeps its current
xinp1 b1 inp_low ptail_pair vdda sg13_hv_pmos w=240u l=0.5u ng=8 $ 200 uA a side; short, because at l=1u its gm and gate load on vg2 bent the rising start by 1 LSB
xinp2 b2 inn ptail_pair vdda sg13_hv_pmos w=240u l=0.5u ng=8 $ matched to xinp1

* top current sources
xtop1 f1 bp vdda vdda sg13_hv_pmos w=264u l=1u ng=6 $ 240 uA, the cascodes' current in both directions
xtop2 f2 bp vdda vdda sg13_hv_pmos w=264u l=1u ng=6 $ matched to xtop1
xshare1 f1 bp share vdda sg13_hv_pmos w=244u l=1u ng=6 $ 200 uA, what the nmos tail takes from each side
xshare2 f2 bp share vdda sg13_hv_pmos w=244u l=1u ng=6 $ matched to xshare1
xshare_on share dir vdda vdda sg13_hv_pmos w=200u l=0.4u ng=8 $ off with dir high; 10 mV at 400 uA, which the shares' extra width returns

* pmos cascodes
xcp1 m1 cp f1 vdda sg13_hv_pmos w=600u l=1u ng=8 $ low vdsat so the output reaches 2.5 V at 3.0 V supply
xcp2 out cp f2 vdda sg13_hv_pmos w=600u l=1u ng=8 $ matched to xcp1

* nmos cascoded mirror
xcn1 m1 cn b1 vssa sg13_hv_nmos w=120u l=2u ng=4 $ l=2u for output resistance at the 0.8 V end
xcn2 out cn b2 vssa sg13_hv_nmos w=120u l=2u ng=4 $ matched to xcn1
xbot1 b1 m1 vssa vssa sg13_hv_nmos w=120u l=2u ng=8 $ long for output resistance and matching; 440 uA with dir high, the pmos pair's 200 on top
xbot2 b2 m1 vssa vssa sg13_hv_nmos w=120u l=2u ng=8 $ matched to xbot1
.ends a2
