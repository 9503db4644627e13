.subckt a1 inp inn out ib vdda vssa

* bias from ib
xnref ib ib vssa vssa sg13_hv_nmos w=5u l=2u $ 10 uA reference, long for mirror accuracy
xntail tail ib vssa vssa sg13_hv_nmos w=40u l=2u ng=2 $ 8x, 80 uA tail sets slew over cc
xnsink out ib vssa vssa sg13_hv_nmos w=120u l=2u ng=4 $ 24x, 240 uA output sink

* input pair
xin1 d1 inn tail vssa sg13_hv_nmos w=156u l=2u ng=6 $ gm/id near 14, l=2u for first-stage gain, wide for 1/f noise in drive
xin2 o1 inp tail vssa sg13_hv_nmos w=156u l=2u ng=6 $ matched to xin1

* mirror load
xl1 d1 d1 vdda vdda sg13_hv_pmos w=50u l=2u ng=2 $ l=2u for 1/f noise in drive. the 0.6 mV offset this leaves against xdrv is auto-zeroed
xl2 o1 d1 vdda vdda sg13_hv_pmos w=50u l=2u ng=2 $ matched to xl1

* second stage
xdrv out o1 vdda vdda sg13_hv_pmos w=300u l=1u ng=8 $ 6x load width, vdsat under 0.2 V so out reaches vdda - 0.2 V

* miller compensation
xrz o1 z vssa rppd w=0.5u l=6u $ about 3.1 kOhm, puts the zero above crossing in drive and adds phase with the switch loads
xcc z out cap_cmim w=44.7u l=44.7u $ 3 pF, because at 2 pF the drawn core's load on vc left 51 degrees of margin at ff_hot

.ends a1
