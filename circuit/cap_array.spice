.subckt cap_array vg2 ramp cs cfa cfb vc vg1 a1n vssa

* c3 fast units, top plates on the sensitive vg2
xc3fast0 vg2 ramp cap_cmim w=18.2u l=18.2u
xc3fast1 vg2 ramp cap_cmim w=18.2u l=18.2u

* c3 slow units, switched in through cs
xc3slow0 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow1 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow2 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow3 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow4 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow5 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow6 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow7 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow8 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow9 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow10 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow11 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow12 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow13 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow14 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow15 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow16 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow17 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow18 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow19 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow20 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow21 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow22 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow23 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow24 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow25 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow26 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow27 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow28 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow29 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow30 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow31 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow32 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow33 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow34 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow35 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow36 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow37 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow38 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow39 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow40 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow41 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow42 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow43 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow44 cs ramp cap_cmim w=18.2u l=18.2u
xc3slow45 cs ramp cap_cmim w=18.2u l=18.2u

* cf, top plates on the summing side
xcf0 cfb cfa cap_cmim w=18.2u l=18.2u
xcf1 cfb cfa cap_cmim w=18.2u l=18.2u
xcf2 cfb cfa cap_cmim w=18.2u l=18.2u
xcf3 cfb cfa cap_cmim w=18.2u l=18.2u

* c2, sized for g = 1.0 at typical from the measured K
xc2_0 vg1 vc cap_cmim w=18.2u l=18.2u
xc2_1 vg1 vc cap_cmim w=18.2u l=18.2u
xc2_2 vg1 vc cap_cmim w=18.2u l=18.2u
xc2_3 vg1 vc cap_cmim w=18.2u l=18.2u
xc2_4 vg1 vc cap_cmim w=18.2u l=18.2u
xc2_5 vg1 vc cap_cmim w=18.2u l=18.2u
xc2_6 vg1 vc cap_cmim w=18.2u l=18.2u
xc2_7 vg1 vc cap_cmim w=18.2u l=18.2u
xc2_8 vg1 vc cap_cmim w=18.2u l=18.2u
xc2_9 vg1 vc cap_cmim w=18.2u l=18.2u
xc2_10 vg1 vc cap_cmim w=18.2u l=18.2u
xc2_11 vg1 vc cap_cmim w=18.2u l=18.2u
xc2_12 vg1 vc cap_cmim w=18.2u l=18.2u
xc2_13 vg1 vc cap_cmim w=18.2u l=18.2u
xc2_14 vg1 vc cap_cmim w=18.2u l=18.2u
xc2_15 vg1 vc cap_cmim w=18.2u l=18.2u
xc2_16 vg1 vc cap_cmim w=18.2u l=18.2u
xc2_17 vg1 vc cap_cmim w=18.2u l=18.2u
xc2_18 vg1 vc cap_cmim w=18.2u l=18.2u
xc2_19 vg1 vc cap_cmim w=18.2u l=18.2u
xc2_20 vg1 vc cap_cmim w=18.2u l=18.2u
xc2_21 vg1 vc cap_cmim w=18.2u l=18.2u
xc2_22 vg1 vc cap_cmim w=18.2u l=18.2u
xc2_23 vg1 vc cap_cmim w=18.2u l=18.2u
xc2_24 vg1 vc cap_cmim w=18.2u l=18.2u
xc2_25 vg1 vc cap_cmim w=18.2u l=18.2u
xc2_26 vg1 vc cap_cmim w=18.2u l=18.2u
xc2_27 vg1 vc cap_cmim w=18.2u l=18.2u

* c1, offset storage in series with a1's inverting input
xc1_0 a1n vg1 cap_cmim w=18.2u l=18.2u
xc1_1 a1n vg1 cap_cmim w=18.2u l=18.2u
xc1_2 a1n vg1 cap_cmim w=18.2u l=18.2u
xc1_3 a1n vg1 cap_cmim w=18.2u l=18.2u
xc1_4 a1n vg1 cap_cmim w=18.2u l=18.2u
xc1_5 a1n vg1 cap_cmim w=18.2u l=18.2u
xc1_6 a1n vg1 cap_cmim w=18.2u l=18.2u
xc1_7 a1n vg1 cap_cmim w=18.2u l=18.2u
.ends cap_array
