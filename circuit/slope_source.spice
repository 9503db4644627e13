.subckt slope_source vc vcas vg2 ramp steer steer_b vdda

* degenerated source
xrdeg vdda src vdda rppd w=0.5u l=192u
* 100 kohm sets gm/i near 5 per volt, so K is near 7 at 1.3 V span; rppd for its low temperature coefficient
xms d1 vc src src sg13_hv_pmos w=4u l=2.5u
* long and in moderate inversion for 0.87 uA at vsg near 0.85 V; bulk on its own source so it matches the replica

* cascode
xmcas d2 vcas d1 d1 sg13_hv_pmos w=8u l=1u
* wide so that it needs little headroom at vg2 = 2.45 V and vdda = 3.0 V

* steering pair
xmramp vg2 steer d2 vdda sg13_hv_pmos w=0.6u l=0.4u
xmhold ramp steer_b d2 vdda sg13_hv_pmos w=0.6u l=0.4u
* near minimum size: they carry under 1 uA, and the charge each edge leaves on vg2 reaches the
* fast ramp 24 times more than the slow one

.ends slope_source
