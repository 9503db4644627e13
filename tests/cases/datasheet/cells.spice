* The cells of bench fast
* ramp_core, extracted by the project
* ramp_core
.subckt ramp_core vdda vssa ramp vg2
* merged from magic's extraction: 2 fingers into 1 device
X0 ramp vg2 vssa vssa sg13_hv_nmos w=2u l=1u ng=1
C0 ramp vssa 1.5e-15
.ends ramp_core
* a1
.subckt a1 inp inn out ib vdda vssa
xdrv out inn vdda vdda sg13_hv_pmos w=4u l=1u
.ends a1
* bias
.subckt bias ibias vcmi vdda vssa
xref ibias ibias vssa vssa sg13_hv_nmos w=5u l=2u
.ends bias
