.subckt level_shifter_latch in inb out outb vdda vssa

* the latch nodes are the outputs
xpull_a outb in vssa vssa sg13_hv_nmos w=12u l=0.45u $ 22x the pull-up's w/l; it still flips a pull-up three times as wide at 1.08 V, ss
xpull_b out inb vssa vssa sg13_hv_nmos w=12u l=0.45u $ same as xpull_a
xload_a outb out vdda vdda sg13_hv_pmos w=1.2u l=1u $ raises a switch-gate line within 4 ns at ss, 70 C
xload_b out outb vdda vdda sg13_hv_pmos w=1.2u l=1u $ same as xload_a

.ends
