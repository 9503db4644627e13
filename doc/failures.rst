Design failures
===============

Each entry gives what failed, its cause and the fix. They are in the order in which they were met. Every run named here simulated the schematic netlists.

End point 311 mV high without the power-up auto-zero
----------------------------------------------------

A first loop run with ideal amplifiers settled with every end point at 1.311 V against a VREF_L of 1.000 V (core deck at typical, phases from pulse sources). C1 had never been charged, so the summing node vg1 sat wherever the initial condition of a1n put it, and the loop regulated Cf's charge against that offset. The sequencer asserts the auto-zero together with the preset while RST_N is low and keeps it for the first reset after release. With that the same run settled at 1.0006 V.

Smooth clock moved the end point by up to 11 mV from period to period
---------------------------------------------------------------------

A tanh-shaped clock without corners was tried to save time points. The end points then alternated between about -7 mV and +11 mV (fast bench at typical, ideal amplifiers). The adc_bridge takes its input at the analog time points only, so each clock edge was seen up to one time step late, and the ramp length changed by up to 10 ns. The bench clock is a pulse source again, whose corners are breakpoints, so every edge is seen at the same instant.

Transient runs too slow for the time budget
-------------------------------------------

The first top level ran 12 us of the fast bench in 105 s, which put the slow benches near half an hour. About three quarters of the time per iteration went to the 170 transistors of the logic interface: kit buffers on CLK, RST_N and RANGE, a buffer and an inverter for each phase, and three-stage level shifters. The pins now go straight into the adc_bridge, each phase uses two kit inverters, and the level shifter drives its outputs from the latch through one inverter. The same 12 us then took 56 s. XSPICE also forces trtol to 1, which `set xtrtol=7` undoes.

A2's phase margin read up to 28 degrees high
--------------------------------------------

With voltage injection alone at A2's inverting gate the loop gain came out 8 to 28 degrees too optimistic, because the gate of the wide input pair is not a negligible load against vg2 near the crossover. The loop benches use Tian's method, a voltage run and a current run at the same break, which is exact there.

A1's loop could not be broken at its gate in auto-zero
------------------------------------------------------

In auto-zero C1 hangs from A1's inverting gate to VCMI, which is also its non-inverting input. A break at the inverting gate leaves that second loop closed, and the phase read there means nothing. A1 is broken at its output pin, which both paths share.

Loop benches ran every configuration as the first one
-----------------------------------------------------

ngspice's alterparam takes one assignment. Lines that gave several left all but the first parameter unchanged, so two configurations of the A1 loop bench reported the same margin. Each parameter now has its own alterparam line.

First period after a range change off by 21 mV
----------------------------------------------

In the sequence bench at typical, the first slow period ended 21 mV high and the first fast period after the return 20 mV low, while every other period was within 1.4 mV. The reset switch across C3 was a 12/0.4 um PMOS, whose channel and overlap charge, about 20 fC, landed on vg2 when it opened. That charge moves the fast ramp 24 times as much as the slow one, so the loop's trim for one range was wrong for the other. The reset switch is now the 2/0.4 um switch with half-size dummies, and the steering pair is 0.6/0.4 um. A scratch copy of the sequence bench, cut to four fast periods, one slow and two fast at typical and not kept, then gave 2.9 mV and -1.6 mV for the two periods after the changes. The whole sequence bench later gave 2.30 mV at worst (function_tt of the clean-clone CI run).

Slow-range INL of 2.6 LSB from the held tail of the window
----------------------------------------------------------

The slow bench at typical gave an INL of 2.58 LSB, growing linearly with the code and returning to zero at the last one. CNT_EN fell half a clock after the steering edge in both ranges, so the last three of 4096 codes saw the held ramp, and the endpoint line through the last code was tilted. The ramp falls only 0.9 mV in that half clock in the slow range, so CNT_EN now falls at the steering edge there and stays half a clock late in the fast range, where the 2 to 98 % window leaves the tail out.

Slow bench at the fast corner voided by the co-simulation
---------------------------------------------------------

One of 48 runs of the first whole sign-off run, the slow bench at ff_hot, printed "time reversal in Icarus Shim VPI" three times. Its figures were normal (2.28 mV end point, read by hand from its raw file), but an error line voids a run. ngspice had stepped back by about 90 ps after an event that Icarus had already passed, and the shim reports any step back longer than one tick of the Verilog precision, which was 1 ps. The sequencer's precision is now 1 ns, coarser than any such step back, and it has no delay finer than that.

Reset level 4 mV below VREF_H
-----------------------------

After the reset switch was made smaller, the far end sat 3.6 to 4.5 mV below VREF_H when counting started (start_mv of the fast bench at the three corners), against 0.35 mV before. The slope current is turned back into vg2 1.5 clocks before the reset switch opens and flows through it, so RAMP sits one slope current times the switch's resistance below vg2. This is inside the 6 mV that the project holds it to, and is left as it is for now.
