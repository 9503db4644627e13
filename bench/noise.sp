ramp noise at the end of a slow ramp, estimated from .noise
.include cells.spice
.include line.spice
.param vdd=3.3 vddd=1.2
.param p_rst=0 p_steer=0 p_samp=1 p_xfer=0 p_az=0 p_slow=1 p_dir=0
.param vrefh=2.3 vrefl=1.0

.include noise_setup.spice

.control
op
print v(ramp) v(vg2) v(vc)
noise v(far) vrh dec 40 1 1g
setplot noise1
set filetype=binary
write noise.raw frequency onoise_spectrum
.endc
.end
