Design failures
===============

Each entry gives what failed, its cause and the fix. They are in the order in which they were met. A run named here simulated the schematic netlists unless it says extracted core or model.

End point 311 mV high without the power-up auto-zero
----------------------------------------------------

A first loop run with ideal amplifiers settled with every end point at 1.311 V against a VREF_L of 1.000 V (core deck at typical, phases from pulse sources). C1 had never been charged, so the summing node vg1 sat wherever the initial condition of a1n put it, and the loop regulated Cf's charge against that offset. The sequencer asserts the auto-zero together with the preset while RST_N is low and keeps it for the first reset after release. With that the same run settled at 1.0006 V.

Smooth clock moved the end point by up to 11 mV from period to period
---------------------------------------------------------------------

A tanh-shaped clock without corners was tried to save time points. The end points then alternated between about -7 mV and +11 mV (fast bench at typical, ideal amplifiers). The adc_bridge takes its input at the analog time points only, so each clock edge was seen up to one time step late, and the ramp length changed by up to 10 ns. The bench clock is a pulse source again, whose corners are breakpoints, so every edge is seen at the same instant.

Transient runs too slow for the time budget
-------------------------------------------

The first top level ran 12 us of the fast bench in 105 s (fast bench, schematic, a corner that was not recorded), which put the slow benches near half an hour. About three quarters of the time per iteration went to the 170 transistors of the logic interface: kit buffers on CLK, RST_N and RANGE, a buffer and an inverter for each phase, and three-stage level shifters. The pins now go straight into the adc_bridge, each phase uses two kit inverters, and the level shifter drives its outputs from the latch through one inverter. The same 12 us then took 56 s. XSPICE also forces trtol to 1, which `set xtrtol=7` undoes.

A2's phase margin read up to 28 degrees high
--------------------------------------------

With voltage injection alone at A2's inverting gate the loop gain came out 8 to 28 degrees too optimistic (a2_loop against Tian's method, schematic, corners that were not recorded), because the gate of the wide input pair is not a negligible load against vg2 near the crossover. The loop benches use Tian's method, a voltage run and a current run at the same break, which is exact there.

A1's loop could not be broken at its gate in auto-zero
------------------------------------------------------

In auto-zero C1 hangs from A1's inverting gate to VCMI, which is also its non-inverting input. A break at the inverting gate leaves that second loop closed, and the phase read there means nothing. This follows from the circuit's topology, and no run is behind it. A1 is broken at its output pin, which both paths share.

Loop benches ran every configuration as the first one
-----------------------------------------------------

ngspice's alterparam takes one assignment. Lines that gave several left all but the first parameter unchanged, so two configurations of the A1 loop bench reported the same margin (a1_loop, schematic, a corner that was not recorded). Each parameter now has its own alterparam line.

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

After the reset switch was made smaller, the far end sat 3.6 to 4.5 mV below VREF_H when counting started (start_mv of the fast bench at the three corners, schematic), against 0.35 mV before. The slope current was turned back into vg2 1.5 clocks before the reset switch opened and flowed through it, so RAMP sat one slope current times the switch's resistance below vg2, and C3 kept that drop when the switch opened. The current now returns to vg2 at the same clock edge that opens the reset switch, so no current crosses the switch while it opens. In the slow range CNT_EN now rises half a clock after that edge instead of one clock, because one clock of slow ramp is already 1.8 mV. The fast bench at typical then gave a start_mv of 0.46 mV (schematic, before the core was drawn).

Early end points scattered by 0.8 mV
------------------------------------

In the fast bench at typical the end points of periods 2 to 12 scattered by 0.8 mV from period to period (1000.54 to 1001.41 mV, schematic), and from the second period after the first reference step they repeated to within 10 uV. No node of the circuit drifts: the same 2.300/1.000 V references at the end of the run settle to one value. The cause is numerical. The adc_bridge sees a clock edge at the first time point after the threshold is crossed, and in the first periods the time steps around each edge differ from period to period, so the sequencer's edges, and CNT_EN's with them, moved by 0.2 ns (CNT_EN's falling edges of that run sit 26.4 or 26.6 ns after a clock edge up to period 14, then always 26.4 ns). In the fast range 0.2 ns on the two steering edges is about 0.2 mV each. Once the run is periodic the steps, and so the edges, repeat. The scatter stays inside every row, so nothing was changed. A clock with a breakpoint on each side of the bridge's threshold would fix the instant of each edge at the cost of more time points.

Ramp noise above the stretch limit
----------------------------------

The ramp noise estimate read 0.187 mV at typical against 0.15 mV (noise bench, schematic). A third of its variance was the 1/f noise of the bias's 4/2 um reference diode: the VCMI replica copies the reference current, A1 in drive copies VCMI onto VC, and the slope current carries it. The reference diode and every NMOS on its gate are now 10/20 um at the same ratios, and A1's pair and load are larger. The two 1 GOhm paths that give the bench an operating point at vc and vg1 added another 78 uV and stand for nothing in the circuit, so they are silent now. doc/noise.rst lists the contributors and the figures.

Extracted core three times slower than its schematic
----------------------------------------------------

Magic writes every finger as its own transistor, so the drawn core came out with 370 transistors where the schematic has 52. The fast bench at typical took 1241 s of processor time on Magic's netlist, against 406 s with the fingers merged and 340 s on the schematic (first drawing of the core, each run alone on one core, other work running beside it). layout/merge_fingers.py merges fingers in parallel into one device with their summed width, junction areas and perimeters and ng set to their count, and keeps every capacitor. The merged netlist is the one signed off, through the cell's extracted key.

RAMP coupled into the integrator's summing node
-----------------------------------------------

The first drawing of the core ran every capacitor bus of a row side by side at a 1.2 um pitch across the whole array, with C3's units interleaved among the loop capacitors. Its extraction held 130 fF from RAMP to vg1, 45 fF from cs (tied to RAMP in the fast range) to vg1 and 87 fF from a1n to vc. Charge coupled onto vg1 during the ramp is integrated onto C2 and moves VC while the ramp runs. The fast bench at typical on that extraction gave an INL of 14.1 LSB, a settled end point 7.3 mV high and 100.8 mV in the period after the counter auto-zero, against 0.39 LSB and 1.3 mV on the schematic. A vssa line now runs between every two buses and trunks, and C3 sits in rows of its own above the loop capacitors with a row of dummies between, so no C3 bus passes a loop unit. RAMP and cs now couple 0.8 fF to vg1 and 0.9 fF to a1n, and the same bench gives 0.74 LSB, a settled end point 1.8 mV high and 3.5 mV after the auto-zero (fast, tt, extracted).

First slow period 21 mV low on the extracted core
-------------------------------------------------

With the core drawn, the first slow period after a range change ended 22.6 mV below the last fast one (slow bench at typical, extracted), where the schematic gave about 3 mV. The loop trims the slope current for the fast C3, so any capacitance that adds to the fast C3 alone is wrong by its share in the first slow period, about 1.25 mV per fF. The slope source's track row ran RAMP between the cascode's nodes d1 and d2 (7.7 and 7.8 fF), whose current flows through the steering device into vg2, and slow units beside the fast ones coupled their top plates, on RAMP in the fast range, to vg2 (3.7 fF). RAMP's track now lies at the far side of the row behind vssa, the fast units sit on a diagonal with dummy units on every side, and vg2's bus is the lowest of C3's rows. The excess of the fast C3 over two slow units' share fell from about 20 fF to 3.5 fF, and the first slow period ended 4.9 mV below the last fast one (slow, tt, extracted). The sequence bench still gave 8.75 mV in the first fast period after the return (sequence, tt, extracted), because the switches themselves add a little to the fast C3 as well, and the auto-zero of each range change adds about 1 mV. RAMP's and cs's buses in C3's rows now run side by side without a shield, which gives every slow unit 2.3 fF more, so the slow C3 carries its share. The same bench then gave 0.46 mV in the first slow period and 3.12 mV in the first fast period after the return.

Fast INL above 1 LSB at ff_hot on the extracted core
----------------------------------------------------

The fast INL of the extracted core read 0.74, 0.60 and 1.03 LSB at tt, ss_cold and ff_hot (fast bench, first drawing with the coupling fixed). Nearly all of it came from the first 2 to 4 % of the window: the ramp starts when the reset switch opens, and A2 with the drawn core's wiring took about 13 ns to reach the full slope, so the first kept code lay 1 LSB off the line through the later ones. A2 now runs at twice its bias current (20 uA from the bias into its diode, 400 uA of tail), which raises its loop bandwidth. The same bench then gave 0.27, 0.22 and 0.40 LSB, with the supply current at 1.50 mA at typical and A2's phase margin at least 75.9 degrees (fast and a2_loop, extracted).

A1's phase margin below 55 degrees on the extracted core
--------------------------------------------------------

A1 drives VC through the drive switch, and the drawn core puts about 450 fF of wiring and bottom plates on VC and 390 fF on vg1, against about 100 fF and 45 fF of estimates in the schematic. The drive configuration's margin fell to 53.3, 54.2 and 51.2 degrees at tt, ss_cold and ff_hot (a1_loop, extracted), below the specification's 55 degrees. A1's Miller capacitor is now 3 pF instead of 2 pF, which gave 69.4, 69.1 and 68.7 degrees (a1_loop, extracted).

Loop gain of the model 2 % above the fast bench's
-------------------------------------------------

K times Cf/C2 from the slope source at its converged point gave g = 1.014, while the fast bench measured 0.988 and 0.989 after its two steps that move the span by 200 mV (model block runs and fast bench, tt, extracted core). A model built on that tangent would have differed from the transistors by about 5 mV in the second period after such a step, 2.6 % of 200 mV by estimate, against the agreement row's 3 mV. The slope source's gm falls with its current, from 0.87 uA at a span of 1.3 V to 0.74 uA at 1.1 V, where the tangent g is 0.957, and a step between the two spans measures the secant over the step. The model takes the slope current as a table against VC instead of a gain, and gives 0.986 over the same steps (model bench, tt, model).

CI wall time over its budget with the model and the flow
--------------------------------------------------------

The first clean-clone CI run with the model, the agreement and sequencer benches and the flow took 2750 s against 35 minutes. slow_powerup, the longest run, starts only after the fast, slow and mismatch runs, and took 1696 s at 7.0 ms a time point against 4.3 ms in earlier runs. Its faults ran 200 s after it, most of that the model bench with 1000 slow-range drift frames at three corners. The drift frames moved to the fast range (model bench from 135 s to 52 s a corner), and the tests and the drawn core's configuration now wait until slow_powerup has started. Four runs of the resulting code took 2068 s, 1971 s, 2514 s and 2119 s, so the budget was not met reliably. Seven of the nine level shifters were then reduced to their latch and the CNT_EN buffers removed, which cut the cost of a time point by 28 %, and the next run took 1244 s (Simulation time, With latch level shifters).

End points off by up to 4 mV with latch level shifters
------------------------------------------------------

To lower the cost of a time point, the level shifters lost their output inverters, so that the latch nodes drive the phase lines with four transistors instead of eight, and CNT_EN lost its two kit buffers. A latch's falling output leads its rising one by 1 to 3 ns, the opposite order to the buffered level shifter's, so a switch's dummies turn on before the switch turns off. The first slow period of the slow bench went from 0.39 to -4.02 mV (slow, tt, extracted core). The steering pair's charge at the end of the ramp reaches the fast ramp 24 times more than the slow one, and the loop, which converged in the fast range, carries the difference into the first slow period. With only steer on the buffered level shifter that period read 0.55 mV, and with only rst on it -4.34 mV (slow, tt). The crossing run at ss, 3.0 V and 70 C then showed every settled fast end point 1.2 mV above the buffered design's, and of the phases tried one at a time on the buffered level shifter only xfer brought it back (crossing_fast, ss_3v0_70c, schematic). steer and xfer keep the buffered level shifter, and the other seven phases use the latch. The fast bench then read 0.51 mV and the slow bench 1.17 mV at tt (both extracted), against 1.72 and 0.65 mV before.

Crossing record older than the counter auto-zero
------------------------------------------------

The crossing record was made before the counter auto-zero moved to period 2, and the fast bench's judged periods moved with it to 3 to 5. crossing_fast took that default, so a rerun judged period 3, which at ss, 3.0 V and 70 C is still converging (4.06 mV with the unchanged circuit, crossing_fast, ss_3v0_70c, schematic, against 0.55 mV recorded). The crossing bench now names its settled periods, 5 to 7, the last three before its step, as the record describes, and the crossing runs were made again with the present circuit.

Dummies turned on before their switch turned off
------------------------------------------------

The latch level shifters of rst, samp_bot, az, drive and preset pull their falling output low through the input device and raise the rising one only after the falling one has turned its load on, so at every switch-off the dummy line fell 1.1 to 1.6 ns before the main device's gate rose (design review of the first release, H1). The dummies then took their charge from the source while the switch still conducted, and the main device's channel charge was left on the held node. Driven through the IP's own level shifters, the drawn core left 1.15, 0.85 and 1.47 fC a period on vg1 at tt, ss_cold and ff_hot, while the charge bench, whose phases were ideal simultaneous edges, read -0.01 to 0.12 fC. Those five phases now use the ordered level shifter, a latch whose dummy line is its main line inverted, so the dummy line can fall only after the main line has passed the inverter's threshold near 2.2 V. The dummy line passes 1.9 V 0.76 to 1.04 ns after the main line with either sign of the sequencer's skew (level_shifter bench of the configuration, tt, ss_cold and ff_hot, schematic), and the charge bench, now driven at 1.2 V through the level shifters, reads -0.02, 0.07 and -0.17 fC (core_charge, tt, ss_cold and ff_hot, extracted core). With the dummies in their designed order, the settled fast end point moved from 0.24 to 0.85 mV and the period after the counter auto-zero from -0.04 to 1.87 mV (fast, tt, extracted core), inside the end point budget's 1.5 mV for the auto-zero switches' charge.

Slope cascode in triode at the top of the ramp
----------------------------------------------

With VREF_H at 2.45 V and VDDA at 3.0 V, 0.55 V is left for A2's output source and cascode and for the slope source's degeneration, Ms, cascode and steering device. At 70 C the first release left A2's output cascode 4.1 mV (ss) and 13.8 mV (ff) over vdsat and the slope cascode at -18.5 mV (ss, in triode) and 10.9 mV (ff), while A2's top source and Ms each had more than 110 mV (headroom bench at ss and ff, 3.0 V, 70 C, schematic of the first release). A2's cascode gate now sits 0.1 V higher, because its triode device is 8/1.4 um instead of 8/2 um. The slope cascode is 40/1 um instead of 8/1 um, which takes its vdsat to its weak-inversion floor of about 0.12 V, Ms is 6/2.5 um instead of 4/2.5 um, and the bias's cascode-gate diode is 46/2.5 um instead of 16/2.5 um, so that the cascode gate rises by about 0.17 V. Each of the four devices now keeps 66.7 mV or more at ss and 68.9 mV or more at ff (headroom, ss and ff at 3.0 V and 70 C, schematic). The wider Ms raised gm/I at the slope current by 8.7 %, so C2 grew from 26 to 28 units, in the pair of places that was the loop array's dummy, and g stays near 1.0 at typical (0.998 and 0.999, fast bench, tt, extracted core).

Latch-up spacing of the wide slope cascode
------------------------------------------

The first drawing of the 40/1 um slope cascode used four fingers of 10 um, whose far end lay 23 um from the row's n-well tap, and the kit's deck reported LU.a (at most 20 um from P+ active in n-well to an n-well tie) in signoff's DRC of ramp_core. The cascode is now eight fingers of 5 um.

A1 slower than its settling target in its block bench
-----------------------------------------------------

The plan gives A1 100 ns to settle VC to 0.05 mV in drive and in auto-zero. Its block bench takes 84, 120 and 64 ns in drive and 128, 152 and 102 ns in auto-zero at tt, ss_cold and ff_hot (a1_block of the crossing configuration, schematic, before the slope source was resized), against a 150 ns auto-zero window in the fast range. The bench feeds VCMI through 3 kOhm, the design's limit, where the replica measures 1.13 kOhm, and steps the error by 200 mV, so it may be pessimistic. The cause has not been traced and nothing was changed. Every end point row, which judges the periods right after an auto-zero, passes at every corner.

Model's slow-range INL from one coupling capacitor
--------------------------------------------------

The first model added the ramp's coupling onto a1n to its coupling onto vg1 and divided both by C2, although A1 holds a1n and charge there reaches VC (C1 + C2 + Cp)/C1 times as strongly, about 4.3 times. Its 4096-code INL read 0.26 LSB against 0.75 LSB in transistors. Weighted as the loop weights it, the model gave 0.72 LSB against 0.75 (agreement, tt, extracted core, before the level shifters and the slope source changed).

Model's first slow period 9.8 mV off with a start lag fitted in time
--------------------------------------------------------------------

A2's start lag was first taken as a delay fitted to the start of the ramp (10.6 ns fast, -5.4 ns slow), which had no counterpart at the steering edge. The model's first slow period after the range change then ended 9.8 mV from the transistors'. A first-order lag from an AC run of A2 with its load, applied after the steering edge as well, brought it to 0.34 mV (agreement, tt, extracted core, same state).

Model periods counted one too high
----------------------------------

The model counted the reset after power-up as a ramp, so every period number was one too high. The first release's INL window took the last ramp, which hid this. Only steering edges that end a ramp are counted now, and the agreement bench compares the model with the transistors period by period.

Complements of the sequencer skewed by up to 1.5 ns
---------------------------------------------------

With a second flop for each complement and the flow's port buffers, preset's complement led preset by up to 0.96 ns, and by 1.49 ns with the pins grouped (flow/run.sh on copies of the flow, slow Liberty). The kit's flops reset low only, so a line that resets high needs inverters, the reset tree and the repair buffers differed from line to line, and the port buffers' rise and fall differ by about 35 ps. Q and Q_N of one flop with the port buffers still gave -0.140 ns, because Q also fed logic. Each phase and its complement now come from Q and Q_N of one flop, or from an AND and an OR of two for the phases that change on both clock edges, with the pins in pairs, no port buffers and no output line that feeds logic. The worst skew is 0.106 ns (sequencer_flow, slow and fast Liberty).

CI wall time over its budget with the slow agreement
----------------------------------------------------

The first clean-clone run with the ordered level shifters, the slow agreement and the slow drift took 2248 s against 35 minutes, with 183.4 summed minutes. A time point costs 25 % more than with the latch level shifters, the agreement bench's slow deck ran 1090 s beside slow_powerup, and the faults took 395 s after both, because the planted cascode-gate fault reran the model bench with its 437 slow drift frames at every corner. The drift frames now have a bench of their own, and the tests and the drawn core's configuration wait for three free cores. The next run took 1727 s and 163.7 summed minutes (Simulation time, Ordered level shifters, slow agreement and slow drift).

Level shifters' inner nets in two pieces
----------------------------------------

The first drawing of the macro failed LVS with 95 nets in the layout against 86 in the schematic (signoff's LVS of ramp_analog). Each level shifter's latch node, or its two latch nodes in the buffered one, is a drain below the devices and a gate above them, so it has a track on each side, and only tracks that reach a trunk were joined. The two tracks of each inner net are now joined by a metal3 jumper at the left end of the shifter's row.

Lone via pads under the minimum area
------------------------------------

The same drawing gave 29 Metal3 and 2 Metal4 areas under the kit's 0.144 um2 (M3.d, M4.d in signoff's DRC of ramp_analog). The level shifters' outputs climb from Metal2 to Metal4 and A1's Miller capacitor's plates come down to Metal2 through stacked vias, and the pads between two vias of a stack stood alone at 0.3 um square. Such pads are now 0.4 um square.

Latch-up spacing of A1's loads and VCMI's replica
-------------------------------------------------

A1's loads and output device in 12.5 um fingers and VCMI's replica in 13 um fingers lay more than 20 um from their row's n-well tie (LU.a in signoff's DRC of ramp_analog). They are now 6.25 um and 8.5 um fingers, as the slope cascode's were made before.

Planted faults of A1 and the bias no longer reached the benches
---------------------------------------------------------------

The planted faults of A1's nulling resistor and of the bias's cascode-gate diode patched only the schematic files. Once the macro held A1 and the bias, every bench simulated their drawing, so the patched schematic changed no figure that the faults' rows read. Each patch now makes the same slip in the block's drawing script as in its schematic, and the fault remakes the extraction before its row runs. The A1 fault then gave a phase margin of 25.9 degrees (a1_loop, tt, extracted macro with the patch).

Planted fault's build lost to the kit's temporary files
-------------------------------------------------------

In one clean-clone CI run the bias's planted fault failed to build, which signoff counts as no catch, and the generator's configuration ended SIGNOFF FAIL. The kit's PCell library writes each preprocessed PCell module to a file of a fixed name in the temporary folder and deletes it after loading, and the two faults that remake the macro's extraction draw the macro at the same time, so one drawing deleted a file that the other was loading (FileNotFoundError in the fault's build log). The drawing scripts now give the library a temporary folder of their own. Six drawings at once without that change all succeeded, so the race is rare, and four at once with it succeeded too.

Mirror's steering pair joined vg2 to RAMP at each steering edge
---------------------------------------------------------------

The first rising circuit drove the mirror's NMOS steering pair from steer and steer_b, the buffered level shifter's outputs, whose rising edge leads. Both devices conducted for a few nanoseconds at each edge, joined vg2 to RAMP, and kicked the held ramp by about 100 mV, which left the falling end point near -10 mV as well (fast, tt, schematic). The pair now takes its gates from the steering level shifter's latch, whose falling edge leads, so it breaks before it makes.

Second rising period 84 to 107 mV off after a direction change
--------------------------------------------------------------

In the first rising period after a falling one, Cf's bottom plate still sat at VREF_L when samp_top joined it to the held ramp 1.3 V higher, and the ramp had not recovered when samp_bot opened a clock later. The transfer then moved VC by the wrong charge, and the second rising period ended 84 mV off in the slow range and 107 mV in the fast range (slow and fast, tt, schematic). In that first rising period samp_top now closes as the reset switch opens, so the plate follows the ramp up, and the slow rising end point became 3.74 mV (slow, tt, schematic). The plate's displacement current then flows into VCMI through the ramp, and VC follows VCMI through A1, so the first rising ramp ends 18 to 24 mV low and the second overshoots by as much before the third settles (fast, tt, ss_cold and ff_hot, schematic). The direction change's recovery row covers those periods, and the end point rows judge the rising periods from the third on.

Rising fast INL of 1.12 LSB at ff_hot
-------------------------------------

The rising ramp's start lagged for about 50 ns, and its fast INL reached 1.12 LSB at ff_hot (fast, ff_hot, schematic). A2's PMOS pair, at l = 1 um, gave 1.53 mS against the NMOS pair's 2.59 mS, and vg2's error settled at 6.3 mV with a 20 ns tail against 3.7 mV in the falling ramp. Twice the pair's width gave 0.82 LSB rising but took the falling INL from 0.5 to 0.64 LSB, because its gates load vg2 in both directions, and a mirror pair of 2u/5u gave 1.02 LSB. The pair at l = 0.5 um gave 0.20 LSB rising and 0.35 LSB falling (fast, ff_hot, schematic).

Noise benches settled with vg2 below ground
-------------------------------------------

From the first rising circuit on, the falling noise bench found no operating point and the rising one reported 0.33 mV from an operating point with vg2 at -1.15 V (noise and noise_rising, tt, schematic). The bench's sink at vg2, 1 mS controlled by the filtered ramp, could pull vg2 below ground, where the new NMOS switches on vg2 conduct and join RAMP to it, and that state held itself. The sink now saturates at 3 uA, and both benches settle with vg2 at its reference.

Mirror's gate charge taken from vg2 in the first falling ramps
--------------------------------------------------------------

With DIR low the mirror's input has no current, and its gate drains through the pair for microseconds. The output kept taking that charge from vg2 in the first falling periods after a rising stretch, which ended 92 mV high with a 4u/20u pair and 272 mV high with 4u/40u, with an end point row of 8.6 mV at ff_hot in the second case (fast, ff_hot, schematic). A switch between vg2 and the mirror's steering pair now turns the mirror off with DIR low, so its output reaches only RAMP, in the hold, and the slope cascode feeds the mirror through one switch instead of two behind the steering pair. With the switch first placed in the mirror's output, the first falling period after the turn ended 5 to 12 mV high, and the third was settled (fast, tt, ss_cold and ff_hot, schematic).

Rising slow ramp's noise over its stretch limit at ff_hot
---------------------------------------------------------

The rising slow ramp carries the mirror's noise on top of the slope source's. With a 2u/5u mirror pair its estimate was 0.164 mV at tt, the pair giving 0.098 mV of it (noise_rising, tt, schematic). A 4u/20u pair gave 0.155 mV at ff_hot, a 4u/40u pair 0.1504 mV, which failed the direction change (previous note), and 4u/20u with 200 kOhm of degeneration 0.151 mV (noise_rising, ff_hot, schematic, the last from a copy of the bench's deck). The pair stays at 4u/20u, because a longer one charges its gate too slowly after a direction change, and the stretch row stays open with its figure.

Falling fast INL of 1.1 to 1.3 LSB at ff_hot on the drawn rising devices
------------------------------------------------------------------------

With the rising-ramp devices drawn, the falling fast INL reached 1.10 LSB at ff_hot (fast, ff_hot, extracted macro), against 0.35 LSB on the schematic and 0.49 LSB on the drawing of the first release. The current into C3 reached its final value with a time constant of about 14 ns instead of 8 ns. Copies of the fast deck that dropped groups of the extraction's capacitors located the cause (period 11, ff_hot): without any of them the INL was 0.25 LSB, without those of the phase lines 0.55 LSB, without those of rst and rst_b alone 0.80 LSB, and without those of vg2 and a2g 0.69 LSB, while the latch lines, A2's inner nets, the slope source's nets and VCAS changed nothing. rst and rst_b ran 400 um from the foot of the shifter column to the ramp's switches side by side, with 142 fF each and 71 fF between them. The shifters of rst, xfer, samp_top and slow now sit beside the ramp's switch rows, each phase line in those rows has a shield from its complement, every phase line stops at its last device, and vg2's trunk lies beside a2g, the same node on a chip, without a shield between them. The same copy of the deck then gave 0.98 LSB. A shield removed between vg2 and cs took the INL to 0.94 LSB but quadrupled their coupling, which adds to C3 in the fast range alone and moves the first slow period's end point, so it was put back.

Model's rising end points 9.3 mV from the transistors' after a step
--------------------------------------------------------------------

After a rising step that moves the span by 200 mV, the model's end points differed from the transistors' by up to 9.26 mV (agreement, tt, extracted macro), because the transistors' rising loop gain after that step was 1.03 to 1.04 against the model's 0.99. A copy of the agreement deck with Cf's plates and VC saved showed the cause. In the rising hold samp_top joins Cf's ramp-side plate, left at the last VREF_H, to the held ramp half a clock after the steering edge, and when samp_bot opens a clock later Cf's summing-side plate is still 4 to 8 mV from VCMI, so the transfer carries about 7 % of that jump as well. After a step the jump holds VREF_H's move, which raises the gain. The model now takes that share from a switch-charge run with stepped references at each corner and gives 4.0 mV. The rest, a rising offset of about 1.7 mV and 0.7 % of gain, is not modelled yet, and the row stays open. A wider samp_bot switch or a longer rising hold would remove the jump's residue in the circuit, but the fast reset has no clock to spare for the second, and the first changes the charge that samp_bot leaves on the summing side, so neither was tried.

Fast INL above 1 LSB at ff_hot at a 1.0 V span
-----------------------------------------------

The fast bench reads the fast INL at 2.300/1.000 V, where ff_hot gave 0.99 LSB (fast, ff_hot, extracted macro). At 2.000/1.000 V and 2.000/0.900 V the same measurement gave 0.86, 0.87 and 1.10 LSB at tt, ss_cold and ff_hot (fast_span, extracted macro). The first kept code, 31 ns into the window, lay about 1.2 mV off the line through the later codes whatever the span, while the LSB shrinks with the span. The window opened at edge 0 with the reset switch across C3, so the charge of that switch and the kick of its lines, 3.5 mV on RAMP against the falling ramp at ff_hot, arrived in the first 10 ns of the window, while A2 took up the ramp with a lag of about 13 ns. The steering shifter's falling output also returned the current to vg2 only 8 ns after the window opened (a 16.5 us copy of the fast deck at 2.000/1.000 V with inner nodes saved, ff_hot, extracted macro). In that copy 0.5 pF more on vg2 gave 1.84 LSB instead of 1.11, so vg2's capacitance sets the lag.

Ahead of a falling fast period the reset switch now opens half a clock early, at edge 39.5 of the period before, while A2 still holds the ramp, and the ramp and the window start at edge 0. fast_span then gave 0.60, 0.69 and 0.67 LSB and the fast bench 0.61, 0.07 and 0.69 LSB at 2.300/1.000 V (tt, ss_cold and ff_hot, extracted macro), with the ramp starting 2.4, 1.5 and 3.5 mV above VREF_H. The same change in rising periods took the rising INL at 2.000/1.000 V from 0.63 to 1.15 LSB (the copy with DIR high, ff_hot), because there the reset's kick moves the ramp its own way and shortens its start, so rising and slow periods keep the opening at edge 0. A2's falling tail and shares at 1.25 times their current, in a copy of the extraction with those devices widened, gave 0.86 LSB at 2.000/1.000 V and 0.09 mA more supply current (the copy, ff_hot) and were not taken.

The crossing ss, 3.0 V, 70 C with VREF_H at 2.45 V still misses. There the far end overshoots the line through the later codes by 2.6 mV 20 ns into the ramp, and the fast INL is 1.30 LSB at 2.450/1.150 V against 1.07 LSB before the change (a copy of fast_span's deck at 2.450/1.150 and 2.450/1.000 V, extracted macro). The higher A2 current above, with the reset switch opening early, gave 1.41 LSB there, so more A2 current is no cure. The next entry traces the case to steer's level shifter.

Fast INL 1.30 LSB at ss, 3.0 V, 70 C with VREF_H at 2.450 V
-----------------------------------------------------------

The row inl_fast_ss_3v0_70c reads the fast INL with fast_span's deck at 2.450/1.150 V and 2.450/1.000 V, at ss_cold taken to 70 C. On the circuit before this entry it gave 1.30 and 1.23 LSB in periods 4 and 7 on the extracted macro, and 0.23 LSB on the schematic (fast_span at those references, ss_cold at 70 C, run on a copy with the planted fault that restores that circuit). Against the line through codes 100 to 1003 the far end lay 14.5 mV low at code 0, 3.0 mV high at code 15 and 1.8 mV high at code 21, the first kept code (a copy of the deck with 16 periods, ss_cold at 70 C, extracted macro). A copy with inner nodes saved showed the cause (five periods at 2.450/1.150 V, ss_cold at 70 C and ff_hot, extracted macro). steer_b passed half the supply 1.8 ns after the window opened, but steer only 14.8 ns after it at ss and 70 C and 8.7 ns after it at ff_hot. steer's buffered shifter, whose rising output leads at both edges, turned the hold device off first. It turned the ramp device on only once the latch's weak 0.3/2 um pull-up had raised the node that its inverter takes, slowed further by the lines from both latch nodes to the mirror. In the gap the slope current charged d2, which rose by 246 mV (418 mV at ff_hot), while the ramp waited. After the steering edge d2's charge reached vg2 as a burst, and the ramp caught up late and crossed the line. The figure rests on the balance between the late start and the late charge. The same buffered shifter with the mirror on its output and one latch node instead of its two had a 9 ns gap and gave 0.20 LSB (a copy of the macro, a deck of 10 fast periods at the same references, ss_cold at 70 C), so the buffered shifter was not kept in any form.

steer's shifter is now the ordered level shifter with its inputs crossed. steer itself is its main line, and steer_b is steer inverted. At the start of a ramp steer falls through the latch's 12 um pull-down, and the ramp device conducts before the hold device turns off, while vg2 and RAMP sit together at the reset level. At the end steer rises first, so the pair breaks before it makes where the two nodes lie a span apart. The mirror's NMOS pair takes steer and the latch's other node, whose falling edges lead, so it still breaks before it makes. The shifter has six transistors instead of eight, so a time point evaluates 148 MOS devices. In the same copy with inner nodes saved, steer passed half the supply 0.7 ns and steer_b 1.2 ns after the window opened, and d2 rose by 18 mV (ss_cold at 70 C). The row then read 0.374 LSB (fast_span at 2.450/1.150 V and 2.450/1.000 V, ss_cold at 70 C), fast_span gave 0.269, 0.225 and 0.400 LSB, and the fast bench gave 0.273, 0.216 and 0.389 LSB at 2.300/1.000 V (tt, ss_cold and ff_hot, all extracted macro). The reset switch's early opening ahead of a falling fast ramp is still needed: with it at edge 0 again, fast_span gave 0.59, 0.45 and 0.90 LSB at tt, ss_cold and ff_hot and the crossing 0.65 LSB (a copy with the sequencer changed back, extracted macro). The mirror's pair now turns on through the ordered latch's 1.2/1 um pull-up instead of the weak one. The rising fast INL went from 0.42, 0.18 and 0.64 LSB (the clean-clone run at db65dd0) to 0.63, 0.58 and 0.69 LSB (fast, tt, ss_cold and ff_hot, extracted macro), inside its 1 LSB. A copy of the deck with DIR high at 2.300/1.000 V and inner nodes saved showed why (ss_cold, extracted macro). The old shifter's 12 ns gap on the mirror's pair drew a burst from vg2 that pulled the rising ramp past the line, which hid the tail of A2's rising start. Without the gap the far end reaches the line from one side, 0.5 mV off 50 ns into the window. At 2.000/1.000 V with DIR high the rising INL stayed within 0.04 LSB of the old circuit's, 0.60 and 0.70 LSB in periods 4 and 7 at ff_hot (a copy of fast_span's deck with DIR high, extracted macro).

Substrate ties out of reach of A2's NMOS pair and the mirror's upright pair
---------------------------------------------------------------------------

The kit's latch-up rule LU.b puts every part of N+ active outside an n-well within 20 um of a substrate tie. In the drawing of 940d8a2 the top 2.3 um of A2's NMOS input fingers lay up to 22.3 um from their row's tap, below twelve tracks, and the top 11.2 um of the mirror's upright 20 um fingers up to 31.2 um, below nine tracks. signoff's DRC passed the drawing, because the kit's deck flags only an active region that lies wholly beyond the tie's reach. A2's NMOS pair now has a second substrate tap one track pitch above its gate tracks, joined to its highest vssa track, and every part of its active lies within 14.9 um of a tie. The mirror's pair has a substrate tie as tall as its fingers at each end of its group, and no part of its active lies farther than 11.4 um from a tie (the ties of the drawing grown in KLayout until they cover the active). The resistors beside it lift the row's gate tracks too far for a tap above them to reach. The cell is 2.0 um taller, 654.0 by 663.7 um.
