.subckt slope_source vc vcas vg2 ramp mirror steer steer_b dir dir_b vdda

* degenerated source
xrdeg vdda src vdda rppd w=0.5u l=192u
* 100 kohm sets gm/i near 5 per volt, so K is near 7 at 1.3 V span; rppd for its low temperature coefficient
xms d1 vc src src sg13_hv_pmos w=6u l=2.5u
* long and in moderate inversion for 0.87 uA at vsg near 0.85 V; bulk on its own source so it matches the replica.
* wide enough that its vdsat leaves the cascode 60 mV of margin with vg2 at 2.45 V, 3.0 V, 70 C

* cascode
xmcas d2 vcas d1 d1 sg13_hv_pmos w=40u l=1u ng=8
* deep in weak inversion, so its vdsat is near its floor of about 0.12 V at 70 C

* steering pair
xmramp to_vg2 steer d2 vdda sg13_hv_pmos w=0.8u l=0.4u
xmhold to_ramp steer_b d2 vdda sg13_hv_pmos w=0.8u l=0.4u
* small: they carry under 1 uA, and the charge each edge leaves on vg2 reaches the fast ramp 24 times
* more than the slow one. 0.8 um drops 10 mV, which the stack's headroom needs. steer leads steer_b at
* both edges, so the current reaches vg2 as the window opens and d2 never rises with both devices off

* direction
xfall_ramp vg2 dir to_vg2 vdda sg13_hv_pmos w=4u l=0.4u
xfall_hold ramp dir to_ramp vdda sg13_hv_pmos w=4u l=0.4u
xrise mirror dir_b d2 vdda sg13_hv_pmos w=4u l=0.4u
* static. with dir high the cascode feeds the mirror straight, so the steering pair only joins its
* open drains to d2 and no steering edge reaches the mirror. 4 um drops under 1 mV at 2.45 V

.ends slope_source
