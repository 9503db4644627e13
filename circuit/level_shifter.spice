.subckt level_shifter in inb out outb latch latch_b vdda vssa

* latch
xpull_a latch_b in vssa vssa sg13_hv_nmos w=4u l=0.45u $ sinks about 8x the pull-up at 1.08 V gate drive, ss, 0 C
xpull_b latch inb vssa vssa sg13_hv_nmos w=4u l=0.45u $ same as xpull_a
xhold_a latch_b latch vdda vdda sg13_hv_pmos w=0.3u l=2u $ long and narrow, so the input device always wins
xhold_b latch latch_b vdda vdda sg13_hv_pmos w=0.3u l=2u $ same as xhold_a

* output inverters
xout_n out latch_b vssa vssa sg13_hv_nmos w=1u l=0.45u $ small, so the latch's weak pull-up still switches it within 3 ns
xout_p out latch_b vdda vdda sg13_hv_pmos w=2u l=0.4u $ twice the nmos for a centred threshold; drives a few switch gates
xoutb_n outb latch vssa vssa sg13_hv_nmos w=1u l=0.45u $ same as xout_n
xoutb_p outb latch vdda vdda sg13_hv_pmos w=2u l=0.4u $ same as xout_p

.ends
