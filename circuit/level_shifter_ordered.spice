.subckt level_shifter_ordered in inb out outb latch vdda vssa

* latch, with outb on the main switches' gates; latch leaves the cell for the mirror's steering pair
xpull_a outb in vssa vssa sg13_hv_nmos w=12u l=0.45u $ 22x the pull-up's w/l; it still flips a pull-up three times as wide at 1.08 V, ss
xpull_b latch inb vssa vssa sg13_hv_nmos w=12u l=0.45u $ same as xpull_a
xload_a outb latch vdda vdda sg13_hv_pmos w=1.2u l=1u $ raises a switch-gate line within 4 ns at ss, 70 C
xload_b latch outb vdda vdda sg13_hv_pmos w=1.2u l=1u $ same as xload_a

* dummy gate line
* out is outb inverted, so the dummies can turn on only after the main device has turned off. a
* latch's falling output leads its rising one, which turned the dummies on first
xinv_n out outb vssa vssa sg13_hv_nmos w=0.5u l=2u $ weak, so out falls about 1 ns after outb passes 1.9 V
xinv_p out outb vdda vdda sg13_hv_pmos w=4u l=0.4u $ strong, so the threshold sits near 2.2 V, above the main device's turn-off gate voltage

.ends
