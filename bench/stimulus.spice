* supplies rise in 1 us; the analog supply runs through the ammeter vmeas
vsupply_a supply_a 0 pwl(0 0 1u {vdd})
vmeas supply_a vdda 0
vsupply_d vddd 0 pwl(0 0 1u {vddd})
vbias_supply bias_supply 0 pwl(0 0 1u {vdd})
ibias bias_supply ibias 10u

* references through 1 kohm
rrefh refh vrefh 1k
rrefl refl vrefl 1k

* logic inputs through 50 ohm with 1 ns edges; the clock's rising edges fall half a period away from the reset release
vclock clock_source 0 pulse(0 {vddd} 25n 1n 1n 24n 50n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 2u 0 2.001u {vddd})
rreset reset_source rst_n 50
rrange range_source range 50
rdir dir_source dir 50

* generator, its column line and the counters' enable load
xdut vdda 0 vddd 0 ibias vrefh vrefl clk rst_n range dir ramp cnt_en orrery_slope
xline ramp far 0 column_line
ccount cnt_en 0 50f
