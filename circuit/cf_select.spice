.subckt cf_select ramp vrefl vrefh sample transfer dir dir_b vdda vssa

* static; they choose what cf's bottom plate meets through its two phase switches

* falling ramp: vref_l while sampling, the held ramp in transfer
xsample_low sample dir_b vrefl vssa sg13_hv_nmos w=2u l=0.45u
xtransfer_ramp transfer dir_b ramp vssa sg13_hv_nmos w=2u l=0.45u

* rising ramp: the held ramp while sampling, vref_h in transfer
xsample_ramp sample dir_b ramp vdda sg13_hv_pmos w=4u l=0.4u
xtransfer_high transfer dir_b vrefh vdda sg13_hv_pmos w=4u l=0.4u
* each path ends near vref_l or vref_h, where one device type conducts well, and settles 2 pF in a few ns
.ends cf_select
