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

Whole run
---------

The last CI run on a clean clone took 2036 s of wall time on 8 cores, with nothing else running, and bash's times gave 142.2 minutes of user and 1.7 minutes of system time for it and everything it ran. That is within the 35 minutes and 150 summed minutes budgeted for this stage, but a second run of the same code, also alone on the machine, took 2201 s and 157.1 plus 1.8 minutes, with every bench 3 to 30 % slower (mismatch 2737 s, slow 2557 s, slow_powerup 1299 s, sequence 409 s) and the same figures. A third run, on the commit that recorded these figures, took 1868 s and 139.1 plus 1.6 minutes. The budget is therefore met by too little to hold from run to run, and stays open. The runs of ramp.toml took, each on one core and eight at a time:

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

signoff runs the benches in the order of the specification's rows, so slow_powerup, the longest single run, starts only after the 30 mismatch samples have been handed out, 13 minutes into the run, and ends the run. The drawn core's configuration (DRC, LVS, extraction, core_charge at three corners and its fault) took under 2 minutes after it. An earlier clean-clone run of the same circuit, with one more fast bench running beside it for 7 minutes, took 2157 s and 147 summed minutes.
