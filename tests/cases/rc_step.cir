rc low-pass for the raw reader
vin in 0 pwl(0 0 1n 0 1.001n 1) ac 1
vmeas in a 0
r1 a out 1k
c1 out 0 1p
.control
set filetype=binary
tran 5p 8n
write rc_binary.raw v(out) i(vmeas)
set filetype=ascii
write rc_ascii.raw v(out) i(vmeas)
ac dec 5 1e6 1e10
set filetype=binary
write rc_ac.raw v(out)
.endc
.end
