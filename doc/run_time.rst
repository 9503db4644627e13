Simulation time
===============

Every transient bench simulates the whole generator with the sequencer in d_cosim, so its cost is the number of time points times the cost of a point. A clock of 50 ns takes 38 to 41 time points, most of them at the breakpoints of its two 1 ns edges, and the cost of a point grows with the number of transistors. The levers were therefore the periods that a bench runs and the transistors that every point evaluates. Clock edges, the references through 1 kOhm, the five-section line, the real sequencer, 30 mismatch samples, three corners and a power-up segment of 12 periods were kept.

ngspice's rusage on 10 us of the fast bench at tt (extracted core, 8658 time points, 3.0 iterations each) gave 54.8 s of analysis, of which 42.9 s loading the matrix, that is evaluating the devices, 5.7 s factoring and 1.6 s solving it. Replacing the 156 MIM subcircuits of the core by plain capacitors saved 2.4 s, so the 153 MOS devices, each a PSP model compiled through OSDI, set the cost of a point, and the 72 of them in the nine level shifters are nearly half of it. In the slow range a quiet clock takes 26 points, 13 after each edge, because ngspice restarts its step at a tenth of the interval after every breakpoint of the clock source and then at most doubles it. A larger maximum step changed nothing there.

Per-bench figures below are processor seconds of one ngspice run, measured with other simulations running on the same machine, so they carry a few tens of percent of spread.

Changes
-------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Change
     - Before
     - After
   * - The sequencer drives both inputs of each level shifter, and 36 kit inverters go
     - 575 s for 82.5 us, 6.97 s a simulated us (fast, tt, schematic, 40 periods)
     - 340 s for 68.5 us, 4.97 s a us (fast, tt, schematic, 33 periods). The drawn core's wire estimates left the schematic and the bias was resized in the same interval, so the figure holds all three.
   * - Fingers of the extracted core merged into one device each
     - 1241 s (fast, tt, Magic's netlist of 370 transistors in the core, 33 periods)
     - 406 s (fast, tt, merged netlist of 52 transistors, 33 periods)
   * - The counter auto-zero falls after period 3 instead of 12
     - mismatch 15 periods, fast judged 13 to 15 after it
     - mismatch 6 periods, fast and mismatch judge 4 to 6 after it
   * - Fast bench segments of 12, 6, 6 and 6 periods
     - 40 periods (15, 8, 8, 9)
     - 30 periods
   * - Slow benches converge in 4 fast periods, and the slow bench's step follows the first slow period
     - slow 10 fast and 8 slow periods, slow_steps 10 fast and 11 slow
     - slow 4 fast and 6 slow, slow_steps 4 fast and 8 slow
   * - slow_powerup runs the 12 periods that its row needs
     - 13 periods
     - 12 periods
   * - The sequence bench runs 6 fast periods, 2 slow and 4 fast
     - 15, 4 and 10 periods
     - 6, 2 and 4 periods
   * - The counter auto-zero falls after period 2, and mismatch judges periods 3 to 5 of 5
     - 6 periods a sample, about 85 s each (tt)
     - 5 periods a sample
   * - The slow bench runs 5 slow periods, its loop gain taken from the 4 after its step
     - 4 fast and 6 slow periods, 842 s (tt, loaded machine)
     - 4 fast and 5 slow periods, 0.645 mV, g 0.9907 and 0.743 LSB at tt against 0.62 mV, 0.991 and 0.74 LSB
   * - The merged extraction leaves out the 70 dummy MIM units whose plates share one net
     - 54.8 s for 10 us of the fast bench at tt (rusage, 8658 time points)
     - 53.2 s for the same run, 3 %
   * - The drawn core's configuration runs beside the generator's instead of after it
     - under 2 minutes after the generator's last run
     - on cores that slow_powerup leaves idle
   * - Seven of the nine level shifters drive their phase lines from the latch alone, with four transistors instead of eight, and the sequencer's bridge drives CNT_EN without two kit buffers, so a time point evaluates 117 MOS devices instead of 153. steer and xfer keep the buffered level shifter (Design failures, End points off by up to 4 mV with latch level shifters)
     - 72.2 s of analysis for the first 30 us of slow_powerup at tt, extracted core (15850 time points), with the changed deck running beside it
     - 51.7 s for the same 30 us (15800 time points), 28 % less
   * - The five phases of the switches with dummies use the ordered level shifter, six transistors instead of the latch's four, so a time point evaluates 127 MOS devices instead of 117 (ngspice's device count of the fast bench). The bridges now carry the routed sequencer's skew between each phase and its complement and its 0.97 ns output slew instead of simultaneous 0.5 ns edges, and each phase line has 20 fF of wire
     - 46.1 s of analysis for the first 12.5 us of the fast bench at tt, extracted core, with 9294 accepted time points and 30839 iterations, the first release's deck running beside the changed one
     - 57.7 s for the same 12.5 us, with 9851 accepted time points and 33295 iterations, 25 % more. The time points grew by 6 % with the skewed and slower edges, and the device evaluation of an iteration by 17 %
   * - Every analog device is simulated from the macro's merged extraction: A1, the bias and the level shifters are drawn, the estimated wire loads are gone, and the dummy transistors whose terminals share one rail are dropped from the merged netlist. A time point evaluates 123 MOS devices, as many as before (transistor instances of the flattened decks of both runs)
     - 81.7 s of analysis for the first 12.5 us of the fast bench at tt, drawn core extracted and the other blocks schematic, with 9851 accepted time points and 33484 iterations, the changed deck running beside it and a clean-clone CI run on the machine
     - 85.0 s for the same 12.5 us, with 10066 accepted time points and 34027 iterations, 4 % more. The whole fast bench at tt took 306 s of wall time on the extracted macro with three other simulations beside it
   * - The rising ramp: the mirror, A2's PMOS pair and tail switches, the NMOS halves of the reset and slow-range switches, Cf's reference selection and dir's level shifter take a time point to 150 MOS devices of the merged extraction, the budget's limit. The fast bench runs 66 periods instead of 30: falling 1 to 30, rising 31 to 54 with three steps, falling 55 to 60 and a rising restart from RST_N, 61 to 66
     - 306 s of wall time for the fast bench at tt on the extracted macro, 30 periods (previous row)
     - 392 s of wall time for 135.5 us, 66 periods (fast, tt, extracted macro, two other simulations beside it)
   * - steer's level shifter is the ordered one, six transistors instead of the buffered one's eight, so a time point evaluates 148 MOS devices of the merged extraction. The row inl_fast_ss_3v0_70c runs fast_span once more at one crossing, ss_cold at 70 C with VREF_H at 2.450 V, and the planted fault of steer's shifter reruns it
     - 392 s for the fast bench at tt with 150 MOS devices (previous row, another machine)
     - 52 s for the crossing's run, then a deck of 10 periods, and 328 s for the fast bench at tt, eight simulations at a time (the clean-clone run at a0850f6 below)

Whole run
---------

Drawn core, before the model
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Three clean-clone CI runs of the drawn core, before the model and the sequencer's flow were added, each alone on the machine, took 2036 s, 2201 s and 1868 s of wall time on 8 cores and 144, 159 and 141 summed minutes from bash's times, with the same figures. The budget for that stage, 35 minutes and 150 summed minutes, was therefore met in two runs and missed in one. The runs of ramp.toml in the first of them took, each on one core and eight at a time:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds in all
     - Longest run, s
   * - fast
     - 3
     - 1342
     - 464
   * - mismatch
     - 30
     - 2399
     - 109
   * - slow
     - 3
     - 2394
     - 842
   * - slow_powerup
     - 1
     - 1168
     - 1168
   * - slow_steps
     - 1
     - 800
     - 800
   * - sequence
     - 1
     - 291
     - 291
   * - a1_loop, a2_loop, noise
     - 9
     - 58
     - 12

With the model and the flow
^^^^^^^^^^^^^^^^^^^^^^^^^^^

The first clean-clone run with the model, the agreement bench, the sequencer's benches and flow and the two new faults took 2750 s of wall time and 181.3 summed minutes (178.2 user, 3.1 system), SIGNOFF PASS for both configurations. Its runs, as the time from each run folder's creation to its last file:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds in all
     - Longest run, s
     - Started, s into the run
   * - mismatch
     - 30
     - 2718
     - 135
     - 0
   * - slow
     - 3
     - 2526
     - 902
     - 0
   * - slow_powerup
     - 1
     - 1696
     - 1696
     - 810
   * - fast
     - 3
     - 1416
     - 506
     - 0
   * - slow_steps
     - 1
     - 1240
     - 1240
     - 797
   * - sequence
     - 1
     - 488
     - 488
     - 898
   * - model
     - 3
     - 402
     - 135
     - 814
   * - sequencer_flow
     - 1
     - 321
     - 321
     - 949
   * - agreement
     - 1
     - 258
     - 258
     - 903
   * - a1_loop, a2_loop, noise, sequencer_tb, sequencer_reset
     - 11
     - 163
     - 29
     - 825

The three faults of ramp.toml took 200 s after the last run, and the drawn core's configuration, which ran beside the generator's from the start, 3 minutes. slow_powerup, which signoff starts only after the fast, slow and mismatch runs because it follows the specification's rows, was alone on the machine for its last 8 minutes and set the wall time. Its 241240 time points took 7.0 ms each, against 4.3 ms in the runs before the model, and slow_steps and sequence were slower by the same factor with the same number of points. The machine itself had slowed: the same 30 us of slow_powerup (old netlist, 15364 points) took 79.5 s of analysis at one time of the day and 93.4 s two hours later, both with the machine nearly idle.

For the second run the model's 1000 drift frames moved to the fast range, which cut the model bench to 52 s a corner and the faults to 76 s, and the tests and the drawn core's configuration wait until slow_powerup has started, so that they use the cores it leaves idle instead of slowing the first runs. slow_powerup then started at 726 s and took 1251 s. That run, on the commit before this record, took 2068 s of wall time and 152.9 summed minutes (150.6 user, 2.3 system), again SIGNOFF PASS for both configurations with the same figures, except the model's drift, which is now a fast-range figure:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds in all
     - Longest run, s
     - Started, s into the run
   * - mismatch
     - 30
     - 2451
     - 98
     - 0
   * - slow
     - 3
     - 2280
     - 832
     - 0
   * - fast
     - 3
     - 1340
     - 467
     - 0
   * - slow_powerup
     - 1
     - 1251
     - 1251
     - 726
   * - slow_steps
     - 1
     - 974
     - 974
     - 722
   * - sequence
     - 1
     - 339
     - 339
     - 798
   * - sequencer_flow
     - 1
     - 259
     - 259
     - 804
   * - agreement
     - 1
     - 197
     - 197
     - 801
   * - model
     - 3
     - 135
     - 52
     - 732
   * - a1_loop, a2_loop, noise, sequencer_tb, sequencer_reset
     - 11
     - 151
     - 31
     - 764

The commit that recorded these figures, which changed only documents, ran again on a clean clone in 1971 s of wall time and 135.3 summed minutes (133.2 user, 2.1 system), with the same figures. slow_powerup started at 541 s and took 1340 s, and the three faults 78 s after it.

A third run, of the commit that added that figure (documents only again), took 2514 s and 176.1 summed minutes (173.1 user, 3.0 system), with the same figures. The machine ran slower during it: mismatch took 2687 s in all against 1953 s, and slow_powerup started at 768 s and took 1654 s.

A fourth run, after the model's parameter reader and ngspice runner were merged (c793637, no change to any circuit, bench or row), took 2119 s and 149.9 summed minutes (147.7 user, 2.2 system), with the same figures.

With latch level shifters
^^^^^^^^^^^^^^^^^^^^^^^^^

With seven of the nine level shifters reduced to their latch and the CNT_EN buffers gone (117 MOS devices a time point instead of 153), the clean-clone run took 1244 s of wall time and 97.9 summed minutes (96.1 user, 1.8 system), SIGNOFF PASS for both configurations. slow_powerup started at 404 s instead of 649 s to 810 s and took 767 s, and the three faults 60 s after it. The runs of ramp.toml:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds in all
     - Longest run, s
     - Started, s into the run
   * - mismatch
     - 30
     - 1360
     - 58
     - 0
   * - slow
     - 3
     - 1355
     - 464
     - 0
   * - slow_powerup
     - 1
     - 767
     - 767
     - 404
   * - fast
     - 3
     - 679
     - 229
     - 0
   * - slow_steps
     - 1
     - 564
     - 564
     - 394
   * - sequencer_flow
     - 1
     - 238
     - 238
     - 478
   * - sequence
     - 1
     - 235
     - 235
     - 473
   * - model
     - 3
     - 170
     - 62
     - 405
   * - agreement
     - 1
     - 147
     - 147
     - 475
   * - a1_loop, a2_loop, noise, sequencer_tb, sequencer_reset
     - 11
     - 144
     - 26
     - 439

Budget
^^^^^^

Ordered level shifters, slow agreement and slow drift
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The first clean-clone run with the ordered level shifters, the routed sequencer's skew and slew, the model's slow agreement and its slow drift took 2248 s of wall time and 183.4 summed minutes (180.7 user, 2.7 system), SIGNOFF PASS for both configurations but over the wall-time budget. slow_powerup started at 580 s and took 1273 s, and the agreement bench, whose slow deck covers 366 us of the whole generator, took 1090 s beside it. The faults then took 395 s, because the planted cascode-gate fault reruns the model bench at every corner, two corners at a time, and that bench also ran the 437 slow drift frames in Icarus (about 120 s a corner). The drift frames now run on a bench of their own, so the fault reruns 80 s of model bench a corner, and the tests and the drawn core's configuration wait until the generator's simulators leave three cores free, which they do once the queue of short runs has emptied. The next clean-clone run, of the commit that these figures describe, took 1727 s of wall time and 163.7 summed minutes (161.4 user, 2.3 system), SIGNOFF PASS for both configurations. Its runs, as the time from each run folder's first file to its last:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds in all
     - Longest run, s
     - Started, s into the run
   * - mismatch
     - 30
     - 1746
     - 79
     - 16
   * - slow
     - 3
     - 1641
     - 567
     - 16
   * - slow_powerup
     - 1
     - 1014
     - 1014
     - 556
   * - fast
     - 3
     - 995
     - 337
     - 16
   * - agreement
     - 1
     - 883
     - 883
     - 598
   * - slow_steps
     - 1
     - 766
     - 766
     - 540
   * - drift
     - 3
     - 636
     - 215
     - 670
   * - sequencer_flow
     - 1
     - 407
     - 407
     - 636
   * - sequence
     - 1
     - 325
     - 325
     - 597
   * - model
     - 3
     - 226
     - 80
     - 558
   * - level_shifter
     - 3
     - 123
     - 45
     - 886
   * - sequencer_tb
     - 1
     - 92
     - 92
     - 602
   * - a1_loop, a2_loop, noise, headroom, sequencer_reset
     - 13
     - 142
     - 29
     - 571

The three faults of ramp.toml took 156 s after the last run, the cascode-gate fault being the longest, and the tests and the drawn core's configuration ended before slow_powerup. A third clean-clone run, of the commit after it, which shares one block-run preamble of the model and rewords core_charge's row, took 1579 s of wall time and 143.0 summed minutes (140.9 user, 2.2 system), with the same figures in values.csv.

The budget with the model and the flow is 35 minutes of wall time on 8 cores and 200 summed minutes, so that a 2-core machine finishes inside CI's 120 minutes. The run with latch level shifters met both, with 856 s and 102 minutes to spare, and a second run, of the commit that recorded its figures (documents only), took 1461 s and 104.9 summed minutes (103.0 user, 1.9 system) with the same values.csv, slow_powerup taking 961 s. On a 2-core machine its 97.9 summed minutes come to about 49 minutes of wall time. Before that change four runs of the same code took 2068 s, 1971 s, 2514 s and 2119 s, so the wall time was met in two of them. The three attempts recorded for it (periods, the auto-zero preset, the kit inverters in front of the level shifters and finger merging; the auto-zero after period 2, shorter mismatch and slow benches and the dummy MIM units left out; the drift frames in the fast range and the tests and the drawn core's configuration on the cores that slow_powerup leaves idle) brought the wall time to between 1971 s and 2514 s depending on the machine's speed, which varied by a third during a day. The fourth, the latch level shifters, lowered the cost of a time point by 28 %, and with it the start of slow_powerup as well as its length.

The analog macro drawn whole
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With every analog device simulated from the macro's merged extraction, the clean-clone run of 036f3a4 took 1554 s of wall time and 147.9 summed minutes (145.8 user, 2.1 system), SIGNOFF PASS for both configurations. Two runs before it, of the same circuits and benches, gave the same values.csv figures: bf6057f took 1578 s and 147.6 summed minutes, with its first two minutes shared with the remains of a stopped run, and the run of 9d0fc49 lost one planted fault to the kit's temporary files (Design failures, Planted fault's build lost to the kit's temporary files). The runs of ramp.toml in the run of 036f3a4, as the time from each run folder's first file to its last:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds in all
     - Longest run, s
     - Started, s into the run
   * - mismatch
     - 30
     - 1514
     - 56
     - 0
   * - slow
     - 3
     - 1369
     - 477
     - 0
   * - slow_powerup
     - 1
     - 924
     - 924
     - 441
   * - agreement
     - 1
     - 791
     - 791
     - 516
   * - fast
     - 3
     - 778
     - 264
     - 0
   * - slow_steps
     - 1
     - 668
     - 668
     - 440
   * - drift
     - 3
     - 479
     - 164
     - 572
   * - sequencer_flow
     - 1
     - 329
     - 329
     - 531
   * - sequence
     - 1
     - 271
     - 271
     - 509
   * - model
     - 3
     - 224
     - 79
     - 452
   * - sequencer_tb
     - 1
     - 93
     - 93
     - 516
   * - level_shifter
     - 3
     - 92
     - 37
     - 739
   * - a2_loop
     - 3
     - 84
     - 32
     - 468
   * - noise
     - 3
     - 62
     - 23
     - 532
   * - a1_loop
     - 3
     - 41
     - 17
     - 493
   * - sequencer_reset
     - 1
     - 31
     - 31
     - 529
   * - headroom
     - 3
     - 6
     - 3
     - 733

The three faults of ramp.toml took 171 s after the last run, now with the macro's extraction remade for the two faults in A1 and the bias, and the macro's configuration, with its DRC, LVS, LEF, extraction, core_charge at three corners and its layout fault, ran beside the generator's. Against the last run of the drawn core (1579 s, 143.0 summed minutes), slow_powerup took 924 s instead of 1014 s and the agreement bench 791 s instead of 883 s, while the fast bench's longest run went from 337 s to 264 s, within the machine's spread.

Rising ramp
^^^^^^^^^^^

With the rising ramp, a time point evaluates 150 MOS devices of the merged extraction, the budget's limit. The first clean-clone run with every rising segment but the rising twins of slow_powerup and slow_steps, at commit 35ad89d, took 1435 s of wall time and 146.2 summed minutes (144.1 user, 2.0 system). The last run, at commit 78dd230, added those twins at typical and took 1998 s and 184.4 summed minutes (181.7 user, 2.7 system). The twins start after the specification's benches, 895 and 970 s into the run, and slow_powerup_rising, about 750 s long, ends last and sets the wall time with the faults after it.

A second clean-clone run, at commit 48d7231, shared the machine with a fresh-clone ``make fast`` for its first 12 minutes and took 2444 s and 216.6 summed minutes (213.4 user, 3.3 system), over the summed budget, so the budget holds only with the run alone on the machine, by 16 minutes.

Fast INL at narrow spans
^^^^^^^^^^^^^^^^^^^^^^^^

fast_span runs 7 fast periods at each corner, about 67 s of wall time alone at tt. The clean-clone run at commit a6d0860, the first with it, took 3075 s of wall time and 307.6 summed minutes (304.4 user, 3.2 system), over the budget of 35 and 200 minutes, against 1998 s and 184.4 minutes at 78dd230. Its runs of ramp.toml took, eight at a time, from the times of each run folder's files (start counted from the first run's):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds in all
     - Longest run, s
     - Start, s
   * - mismatch
     - 30
     - 3244
     - 133
     - 0
   * - slow
     - 3
     - 2232
     - 784
     - 0
   * - fast
     - 3
     - 2098
     - 724
     - 0
   * - drift
     - 3
     - 1252
     - 452
     - 1397
   * - slow_powerup
     - 1
     - 1126
     - 1126
     - 908
   * - model
     - 3
     - 1114
     - 431
     - 908
   * - agreement
     - 1
     - 1085
     - 1085
     - 1095
   * - slow_steps
     - 1
     - 864
     - 864
     - 898
   * - slow_powerup_rising
     - 1
     - 787
     - 787
     - 1799
   * - sequencer_flow
     - 1
     - 675
     - 675
     - 1319
   * - slow_steps_rising
     - 1
     - 584
     - 584
     - 1789
   * - sequencer_tb
     - 1
     - 396
     - 396
     - 1100
   * - sequence
     - 1
     - 370
     - 370
     - 1085
   * - a2_loop
     - 3
     - 258
     - 93
     - 984
   * - fast_span
     - 3
     - 250
     - 84
     - 1497
   * - sequencer_reset
     - 1
     - 99
     - 99
     - 1251
   * - noise
     - 3
     - 94
     - 37
     - 1350
   * - level_shifter
     - 3
     - 84
     - 30
     - 1752
   * - noise_rising
     - 3
     - 75
     - 29
     - 1809
   * - a1_loop
     - 3
     - 67
     - 25
     - 1064
   * - headroom
     - 3
     - 6
     - 2
     - 1747

The spec group took 2592 s and the four faults 471 s after it. A fast run at tt took about 720 s in this run and 522 s alone, in a fresh clone's ``make fast`` after it. The same bench of the earlier commit ddeedc4 took 565 s of wall time (555.7 s user) alone on this machine, where the rising ramp's first timing gave 392 s beside two other simulations, so the growth comes from the machine and from running eight simulations at a time on it, and fast_span adds about 4 minutes. The budget is not met on this machine, and signoff/pending lists it. A later clean-clone run at db65dd0 took 3384 s and 330.8 summed minutes (327.3 user, 3.6 system), its spec group 2813 s and its faults 560 s.

Steering shifter and the crossing ss, 3.0 V, 70 C
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The clean-clone run at commit a0850f6, with steer's ordered shifter, fast_top and its planted fault, took 2114 s of wall time and 171.0 summed minutes (168.5 user, 2.5 system), against 35 and 200 minutes, so the summed budget is met and the wall time is 14 s over. Its spec group took 1494 s and its five faults 612 s after it. It ran on a faster machine than the run at db65dd0: the fast bench took 328, 341 and 337 s at tt, ss_cold and ff_hot, eight simulations at a time, against about 720 s at tt there, slow_powerup 591 s and fast_top 52 s (times of each run folder's files).

The spec group's last run there was slow_powerup_rising, which started 895 s into the group, after the benches of every earlier row, and ended at 1488 s, and the faults then took 611 s. The rows of the rising twins of slow_powerup and slow_steps now come first among the rows of signoff/ramp.toml. In the clean-clone run at commit 136b5d0 their runs started 611 and 620 s into the spec group, slow_powerup_rising ended at 1146 s, the spec group took 1150 s and the faults 480 s, and the whole run 1639 s of wall time and 154.3 summed minutes (152.1 user, 2.2 system), inside the budget of 35 and 200 minutes. Its figures are those of the run at a0850f6, the crossing's row apart, which now reads fast_span's deck at 0.3738 LSB.

Substrate ties of the macro
^^^^^^^^^^^^^^^^^^^^^^^^^^^

The clean-clone run at commit 2a8954d, whose macro has a second substrate tap above A2's NMOS input pair and a tie at each end of the mirror's upright pair, took 2179 s of wall time and 195.6 summed minutes (193.8 user, 1.8 system), against 35 and 200 minutes, so the wall time is 79 s over. Its spec group took 1442 s and its five faults 718 s after it. slow_powerup_rising started 823 s into the spec group and ended at 1442 s, and the fast bench took 492, 477 and 496 s at tt, ss_cold and ff_hot, against 328 to 341 s in the run at a0850f6 (times of each run folder's files). The ties add no device and no capacitor to the merged extraction (1125 lines, 872 capacitors, before and after). Run side by side on the same machine after the CI run, the fast bench at tt took 406 s of wall time at 940d8a2 and 402 s at 2a8954d, with inl_fast at 0.2731 and 0.2732 LSB, so the slower run comes from the machine.

The tail of that run was the planted cascode-gate fault, whose row reads the model bench at three corners one after the other, 211, 276 and 217 s, while the other four faults had ended after 254 s. Of a corner's block runs the plate run took about 100 s and needs only the capacitors, so it now runs beside the other block runs, each ngspice run still on one thread. The model bench at tt then took 123 s of wall time (208 s user), with the same parameter file as the CI run's (model, tt, extracted macro, alone on the machine). In the clean-clone run at a344e02 the faults took 454 s, but the spec group 1755 s, and the whole run 2220 s of wall time and 233.2 summed minutes (230.6 user, 2.6 system). Every bench computed as many time points as at 2a8954d, but the runs after the first 580 s ran 10 % to 100 % longer (slow_powerup 910 s against 586 s, a1_loop 15 to 20 s against 9 to 10 s), partly because the model, drift and agreement benches' plate runs added up to five simulations to the eight that signoff runs. The plate run now goes beside the others only while fewer ngspice and vvp processes run than there are cores, which holds in the faults' runs and not in the spec group. With eight idle processes named ngspice on the machine the model bench at tt ran its plate run after the others, in 199 s, with the same parameter file.

The clean-clone run at 453b9ec took 2009 s of wall time and 214.9 summed minutes (212.8 user, 2.1 system), SIGNOFF PASS for the macro and SIGNOFF OPEN for the generator with only model_agreement_rising open. Its spec group took 1607 s and its faults 392 s, the cascode-gate fault 391 s. The fast benches took 381 to 396 s, faster than in either run before, but slow_powerup took 800 s against 586 s at 2a8954d, though the model bench ran its plate run beside the others at tt only. The three runs on this machine, with the same values.csv and the same time points in every bench, took 195.6, 233.2 and 214.9 summed minutes, so the budget of 200 summed minutes and 35 minutes of wall time is not met reliably here, and signoff/pending lists it.

