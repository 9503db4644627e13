mim unit capacitance at the corner
.include @HEADER@

vdrive top 0 dc 0 ac 1
xunit top 0 cap_cmim w=18.2u l=18.2u

.control
ac lin 1 1meg 1meg
let unit_farads = imag(-i(vdrive))/(2*pi*1e6)
print unit_farads
.endc
.end
