rc low-pass for the noise recipe
vin in 0 dc 0 ac 1
r1 in out 100k
c1 out 0 10p
.control
noise v(out) vin dec 40 1 1g
setplot noise1
set filetype=binary
write rc_noise.raw frequency onoise_spectrum
.endc
.end
