# orrery-slope

orrery-slope is the column ramp generator of a 12-bit single-slope readout for a flat-panel X-ray detector, on IHP SG13G2 with sg13_hv devices at 3.0 to 3.6 V and 0 to 70 C. The ramp falls from VREF_H to VREF_L, or with DIR high rises from VREF_L to VREF_H, both references taken from dark and bright dummy pixels that drift with dose and temperature. A discrete adaptive loop corrects the slope once per period and holds the ramp's end point within 6 mV of its end reference without trim, in a slow 12-bit range (40 us period) and a fast 10-bit range (2 us period).

## Block diagram

```
VREFH (DIR low) or VREFL (DIR high) ─┐
                                     (+)
VDDA ─ slope source ─ steer ─── vg2 ─(-) A2 ─── RAMP ─ column line ─ comparators
       gate = VC   │               │          │
                   │ DIR high      ├─ C3 ─────┤  (2 or 48 units of 0.5 pF)
                   └─ NMOS mirror ─┤ (steer)  │
                      to RAMP in hold         │
                                   └─ RST ────┘
Cf ─ bottom plate: VREFL during a falling ramp, held RAMP then VREFH in a rising hold
   └─ top plate: VCMI during the ramp, vg1 in the transfer
      vg1 ─ C1 ─ (-) A1 ── VC   (C2 from vg1 to VC)
             VCMI (+)
IBIAS ─ bias mirrors ─ A1 and A2 bias, VCMI replica, slope cascode gate
CLK, RST_N, RANGE, DIR ─ sequencer (1.2 V) ─┬─ level shifters (3.3 V) ─ switch phases
                                            └─ CNT_EN out
```

With DIR high the slope source's current is turned round by a cascoded NMOS mirror, A2 works from a PMOS input pair at VREF_L, and the order of Cf's switches in the hold inverts the transfer, so VC and the loop gain serve both directions and a direction change needs no preset.

Every analog device above, from the level shifters to RAMP's pin, is drawn in one macro, ramp_analog, and every transistor bench simulates it from its extracted layout. The sequencer is logic beside it.

## Results

The last clean-clone `.ci/run`, at commit 453b9ec, ran `signoff run signoff/ramp.toml` and `signoff run signoff/ramp_analog.toml`. The macro's configuration ended SIGNOFF PASS, and the generator's SIGNOFF OPEN, because one project row of the rising ramp, the model's agreement after a rising step, stays open in signoff/pending at 3.96 mV against 3 mV. Every row of the specification was met, on the extracted macro at every corner, and every planted fault was caught. The run took 2009 s of wall time on 8 cores and 214.9 summed minutes (212.8 user, 2.1 system), as `.ci/run` prints them, against the budget of 35 minutes and 200 summed minutes, so the summed time is 14.9 minutes over and signoff/pending lists it. The runs at 2a8954d and a344e02 on the same machine took 2179 s and 195.6 minutes and 2220 s and 233.2 minutes, with the same values.csv and the same number of time points in every bench, so the machine's speed moved the summed time by a fifth between runs (doc/run_time.rst).

The rising rows of that run are below. doc/rising_table.py writes this table from the run's build/signoff/ramp/spec folder, and a row with two values at one corner gives each of its figures there.

<!-- rising table: written by doc/rising_table.py from the run named above -->

| Row | Limit | tt | ss_cold | ff_hot | Mismatch samples |
|---|---|---|---|---|---|
| Rising ramp: periods to within 6 mV after each reference step, slow range, transistors | at most 6 periods | 3 |  |  |  |
| Rising ramp: periods to within 6 mV from power-up with DIR high, slow range, transistors | at most 12 periods | 2 |  |  |  |
| Rising twin of model_recovery_slow: periods to within 6 mV of VREF_H after each reference step, slow range, model | at most 6 periods | 3, 2 | 3, 2 | 1, 3 |  |
| Rising twin of model_powerup_slow: periods to within 6 mV of VREF_H from power-up, slow range, model | at most 12 periods | 2 | 3 | 2 |  |
| Rising twin of loop_gain_fast: per-period loop gain g after each reference step that moves the span by 200 mV, fast range, model | at least 0.5, at most 1.5 | 1.026, 1.024 | 0.9765, 0.9642 | 1.073, 1.075 |  |
| Rising twin of loop_gain_slow: per-period loop gain g after each reference step that moves the span by 200 mV, slow range, model | at least 0.5, at most 1.5 | 1.026, 1.024 | 0.976, 0.9637 | 1.073, 1.074 |  |
| Rising twin of model_inl_slow: INL over all 4096 codes of a converged rising slow ramp, endpoint fit, model | at most 2 LSB | 0.1448 | 0.1076 | 0.1735 |  |
| Rising twin of model_agreement: model end point against the transistors', each period of 8 after a rising step that moves the span by 200 mV | at most 3 mV | 3.959 |  |  |  |
| Rising ramp: end point against VREF_H after convergence, fast range, untrimmed | at most 6 mV | 1.045 | 1.72 | 1.795 |  |
| Rising ramp: end point against VREF_H in the slow range, the first period after the direction change included | at most 6 mV | 3.042 | 2.452 | 3.566 |  |
| Rising ramp: end point against VREF_H after convergence, fast range, every mismatch sample | at most 6 mV |  |  |  | 2.676 to 3.169 (30 tt samples) |
| Rising ramp: periods to within 6 mV after each reference step, fast range, transistors | at most 6 periods | 3, 2 | 3, 2 | 3 |  |
| Rising ramp: periods to within 6 mV from a restart by RST_N with DIR high, fast range, transistors | at most 12 periods | 3 | 2 | 4 |  |
| Periods to within 6 mV after a direction change, falling to rising and back, fast range, transistors | at most 6 periods | 3, 2 | 4, 1 | 3, 2 |  |
| Rising ramp: per-period loop gain after each reference step that moves the span by 200 mV, fast range | at least 0.5, at most 1.5 | 1.07, 1.02 | 1.001, 0.9362 | 1.097, 1.076 |  |
| Rising ramp: INL at 10 bits, endpoint fit, 2% to 98% of the window | at most 1 LSB | 0.6341 | 0.585 | 0.6862 |  |
| Rising ramp: INL at 12 bits, endpoint fit, whole window | at most 2 LSB | 0.0574 | 0.0516 | 0.0769 |  |
| Rising ramp: mean VDDA current over one period at 3.3 V, fast range, switch drivers included | at most 1.8 mA | 1.51 |  |  |  |
| Rising ramp: end point in the third and fourth fast periods after the run through both ranges turns round, once the direction change has settled | at most 6 mV | 3.508 |  |  |  |
| Rising ramp: far-end ramp above VREF_L at the rising edge of CNT_EN, fast range | at most 6 mV | 0.4613 | 0.4834 | 0.4608 |  |
| Rising ramp: far-end ramp above VREF_L at the rising edge of CNT_EN, slow range | at most 6 mV | 0.4927 | 0.5151 | 0.4844 |  |
| Rising ramp: INL at 12 bits, endpoint fit, stretch (stretch) | at most 1 LSB | 0.0574 | 0.0516 | 0.0769 |  |
| Rising ramp: noise at the end of a slow-range ramp, rms, an estimate from .noise (stretch) | at most 0.15 mV | 0.136 | 0.1237 | 0.1532 |  |

<!-- end of the rising table -->

`make datasheet` rewrites the whole table below only from a run in which both configurations signed off, so the table below still comes from the release before the rising ramp, as its own sentence says, and describes the falling ramp then. The falling rows of the last run, every one met, are in its build/signoff/ramp/spec/table.md. The falling fast INL is at most 0.40 LSB at every corner at 2.300/1.000 V (fast, extracted macro) and at 2.000/1.000 V and 2.000/0.900 V (fast_span, extracted macro), and 0.37 LSB at ss, 3.0 V and 70 C at 2.450/1.150 V and 2.450/1.000 V (fast_span at those references, extracted macro), against 0.49 LSB at 2.300/1.000 V in that release, and the first slow period's end point is 3.98 mV at ff_hot (slow, extracted macro), against 1.45 mV (Design failures).

<!-- results table: written by make datasheet from the run that it names -->

The figures come from build/signoff/ramp and build/signoff/ramp_analog at commit 036f3a4b3b0f, both SIGNOFF PASS (signoff 1.6c).

| Row | Limit | tt | ss_cold | ff_hot | Mismatch or one run | Bench | Netlist |
|---|---|---|---|---|---|---|---|
| End point error after convergence, fast range, untrimmed (main function at every corner) | at most 6 mV | 0.9185 | 0.793 | 1.169 |  | fast | transistors, ramp_analog extracted |
| End point error after convergence, slow range, untrimmed | at most 6 mV | 1.185 | 0.9776 | 1.451 |  | slow | transistors, ramp_analog extracted |
| End point error after convergence, fast range, every mismatch sample | at most 6 mV |  |  |  | 0.8505 to 0.9856 (30 tt samples) | mismatch | transistors, ramp_analog extracted |
| Periods to within 6 mV after each reference step, fast range, transistors | at most 6 periods | 1, 2 | 1, 3 | 1, 3 |  | fast | transistors, ramp_analog extracted |
| Periods to within 6 mV from power-up, fast range, transistors | at most 12 periods | 2 | 3 | 2 |  | fast | transistors, ramp_analog extracted |
| Periods to within 6 mV after each reference step, slow range, transistors | at most 6 periods | 1, 2 |  |  |  | slow_steps | transistors, ramp_analog extracted |
| Periods to within 6 mV from power-up, slow range, transistors | at most 12 periods | 2 |  |  |  | slow_powerup | transistors, ramp_analog extracted |
| Periods to within 6 mV after each reference step, slow range, model | at most 6 periods | 1, 2 | 1, 3 | 1, 3 |  | model | model |
| Periods to within 6 mV from power-up, slow range, model | at most 12 periods | 2 | 3 | 2 |  | model | model |
| Per-period loop gain g after each reference step that moves the span by 200 mV, fast range, transistors | 0.5 to 1.5 | 1.003, 1.003 | 0.9222, 0.9192 | 1.058, 1.063 |  | fast | transistors, ramp_analog extracted |
| Per-period loop gain g after a reference step, slow range, transistors | 0.5 to 1.5 | 1.005 | 0.9251 | 1.066 |  | slow | transistors, ramp_analog extracted |
| INL at 12 bits, endpoint fit, whole window, one ramp from the converged state | at most 2 LSB | 0.0127 | 0.0183 | 0.0072 |  | slow | transistors, ramp_analog extracted |
| INL at 10 bits, endpoint fit, 2% to 98% of the window | at most 1 LSB | 0.3705 | 0.3344 | 0.486 |  | fast | transistors, ramp_analog extracted |
| Phase margin of A2 with its load, worst configuration | at least 50 deg | 76.99 | 78.22 | 75.32 |  | a2_loop | transistors, ramp_analog extracted |
| Phase margin of A1 with its load, worst configuration | at least 55 deg | 68.55 | 68.24 | 67.83 |  | a1_loop | transistors, ramp_analog extracted |
| Mean VDDA current over one period at 3.3 V, fast range, switch drivers included | at most 1.8 mA | 1.501 |  |  |  | fast | transistors, ramp_analog extracted |
| End point error in the settled periods of a run through both ranges and back | at most 6 mV | 1.282 |  |  |  | sequence | transistors, ramp_analog extracted |
| Model end point against the transistors', each period of 8 after a step | at most 3 mV | 0.8733 |  |  |  | agreement | model against transistors, ramp_analog extracted |
| Failures of the self-checking sequencer bench around the model | at most 0 | 0 |  |  |  | sequencer_tb | sequencer RTL and model, Icarus |
| Unknown sequencer outputs after reset in Icarus | at most 0 | 0 |  |  |  | sequencer_reset | sequencer RTL, Icarus |
| Violations of the routed sequencer | at most 0 | 0 |  |  |  | sequencer_flow | routed sequencer, OpenROAD and Icarus |
| Worst setup slack of the routed sequencer at the slow and fast corners | at least 0 ns | 13.25 |  |  |  | sequencer_flow | routed sequencer, OpenROAD and Icarus |
| Worst hold slack of the routed sequencer at the slow and fast corners | at least 0 ns | 0.1245 |  |  |  | sequencer_flow | routed sequencer, OpenROAD and Icarus |
| INL at 12 bits, endpoint fit, stretch (stretch) | at most 1 LSB | 0.0127 | 0.0183 | 0.0072 |  | slow | transistors, ramp_analog extracted |
| Ramp noise at the end of a slow-range ramp, rms, an estimate from .noise (stretch) | at most 0.15 mV | 0.1284 | 0.1177 | 0.1434 |  | noise | transistors, ramp_analog extracted |
| INL over all 4096 codes of a converged slow ramp, endpoint fit, model (project row) | at most 2 LSB | 0.0096 | 0.0079 | 0.0142 |  | model | model |
| Worst end point in either range while the references drift by 150 mV in 3.5 mV steps, one a reset, model (project row) | at most 6 mV | 4.861 | 4.947 | 5.359 |  | drift | model |
| Model end point against the transistors', each slow period of 8 after a step (project row) | at most 3 mV | 1.306 |  |  |  | agreement | model against transistors, ramp_analog extracted |
| Model's slow INL against the transistors', one converged slow ramp, all 4096 codes, endpoint fit (project row) | at most 0.3 LSB | 0.0027 |  |  |  | agreement | model against transistors, ramp_analog extracted |
| Far-end ramp below VREF_H at the rising edge of CNT_EN, fast range (project row) | at most 6 mV | 0.2595 | 0.2907 | 0.225 |  | fast | transistors, ramp_analog extracted |
| Far-end ramp below VREF_H at the rising edge of CNT_EN, slow range (project row) | at most 6 mV | 0.8433 | 0.8947 | 0.816 |  | slow | transistors, ramp_analog extracted |
| Least margin over vdsat of a2's output source and cascode and of the slope source and its cascode, RAMP and vg2 at VREF_H = 2.45 V (project row) | at least 60 mV |  |  |  | 70.03 (tt temp=70 vdd=3.0); 66.73 (ss_cold temp=70 vdd=3.0); 68.86 (ff_hot temp=70 vdd=3.0) | headroom | transistors, schematic |
| Time from the main line of a switch with dummies passing 1.9 V to its dummy line passing 1.9 V, ordered level shifter (project row) | at least 0 ns | 0.8911 | 0.761 | 1.035 |  | level_shifter | transistors, schematic |
| Time from the main line of a switch with dummies passing 1.9 V to its dummy line passing 1.9 V, buffered level shifter (project row) | at least 0 ns | 1.63 | 1.762 | 1.561 |  | level_shifter | transistors, schematic |
| Failures of the self-checking sequencer bench with the routed netlist in place of the RTL (project row) | at most 0 | 0 |  |  |  | sequencer_flow | routed sequencer, OpenROAD and Icarus |
| Largest change of a phase-to-complement skew or of the output slew against circuit/phase_timing.spice, which the benches' bridges take; a stale record fails (project row) | at most 0.02 ns | 0 |  |  |  | sequencer_flow | routed sequencer, OpenROAD and Icarus |
| Charge that one fast period leaves on vg1 and a1n, a1n's weighted as the loop weights it, with vc held and every phase driven from the macro's 1.2 V pins through its own drawn level shifters, extracted macro (project row) | -1 to 1 fC | -0.02354 | 0.01613 | -0.08797 |  | core_charge | transistors, ramp_analog extracted |

<!-- end of the results table -->

The loop gain is the worse of the two steps that move the span by 200 mV, and the recovery after a step the slowest step. The fast end point comes from the three periods right after the counter auto-zero, which end 0.70, 0.51 and 1.22 mV above VREF_L against 0.99 to 1.16 mV in the last falling periods before the turn, 28 to 30 (fast, tt, extracted macro). The simulator's own INL floor, from an ideal current into an ideal capacitor on the same count window and options, is below 0.0001 LSB in both ranges (inl_floor_lsb of the fast and slow benches). The slow-range INL is at most 0.08 LSB over the slow bench's falling and rising ramps at every corner and the two slow periods of the sequence bench at tt, ss_cold and ff_hot, where the drawn core's crossings of the summing nets bowed it by 0.65 to 0.91 LSB (design review, H2), and the model gives the agreement bench's slow ramp's INL within 0.11 LSB (agreement, tt). The first fast period after a return from the slow range ends 2.80 mV above VREF_L (sequence, tt, extracted macro), and 1.96 and 4.76 mV above it at ss_cold and ff_hot (the sequence bench run at those corners, extracted macro), where the end point rows, which judge the sequence bench at tt only, do not reach. The ramp noise includes the continuous term from .noise and the sampled kT/C terms of the C3 reset and the Cf sample (doc/noise.rst).

The six planted faults are caught. A1's Miller capacitor wired past its nulling resistor, in its drawing and its schematic, takes pm_a1 to 23.3 to 27.6 degrees. A2's PMOS tail switch gated by dir instead of dir_b, in its drawing and its schematic, leaves A2 with no input pair in the rising configurations, whose loop gain then never reaches unity, which a2_loop counts as no margin (pm_a2 0 degrees at every corner). The bias's cascode-gate diode drawn ten times too wide takes the model's slow recovery to 9 periods at ss_cold and fails model_recovery_slow. A samp_bot phase that opens one clock late and overlaps the transfer fails the sequencer's testbench. steer's level shifter drawn and written as the buffered one again, which lets the slope current reach vg2 13 ns after the window opens, takes the fast INL at 2.450/1.150 V to 1.30 LSB at ss, 3.0 V and 70 C and fails inl_fast_ss_3v0_70c (fast_span at 2.450/1.150 V and 2.450/1.000 V, extracted macro with the patch). A phase track drawn in place of the vssa shield between the tracks of Cf's summing plate and vg1 in the macro's loop switches leaves 10.5 to 13.3 fC a period and fails core_charge. `make crossings` ran each block's shortest bench at the crossings of the specification's ranges before the macro was drawn, including ss and ff at 3.0 V and 70 C with VREF_H at 2.45 V, and every limited figure passed (doc/crossings.rst).

The run took 1554 s of wall time on 8 cores and 147.9 minutes of summed processor time (145.8 user, 2.1 system), as `.ci/run` prints them, against a budget of 35 minutes and 200 summed minutes. Two earlier runs of the same circuits and benches (b6948f5, and bf6057f in 1578 s and 147.6 minutes) gave the same values.csv figures. slow_powerup, the longest run, starts after the fast, slow and mismatch runs and sets the wall time, with the agreement bench's slow run beside it (doc/run_time.rst).

![fast bench at tt](doc/fast_tt.png)

![slow-range INL at tt](doc/inl_slow_tt.png)

## How it works

A2 with C3 is a Miller integrator whose virtual ground vg2 sits at VREF_H. During the ramp a degenerated PMOS slope source drives a constant current into vg2, so the ramp falls at I/C3. At the steering edge the current is turned into RAMP, where A2 sinks it, and the ramp holds its end voltage. It returns to vg2 at the clock edge that starts the next ramp, never while the reset switch is closed, so no slope current crosses that switch while it opens. Ahead of a falling fast ramp the reset switch opens half a clock early, so that its charge has settled when the count window opens. Cf, which sampled VREF_L against VCMI during the ramp, is then switched between the held ramp and vg1, the summing node of A1. A1 with C2 integrates the charge Cf (VREF_L - V_end) onto VC, the gate of the slope source, so a ramp that ended high makes the next one steeper. The per-period loop gain is g = (Cf/C2) K with K = (gm/I)(VREF_H - VREF_L). K is 7.2 at a 1.3 V span (slope_source bench of bench/crossings.toml, tt, schematic), and C2 is sized for g = 1.0 at typical.

The slope current is the same in both ranges. The ramp lasts 30 clocks with C3 = 1 pF or 720 clocks with C3 = 24 pF, so a range change needs no re-convergence. A1 is auto-zeroed on C1 at power-up, after each range change and in every 64th reset (the first of them after period 2), and drives VC through every other phase, so no switch opens on VC in ordinary periods. VCMI, A1's reference input, is a replica of the slope source at 184 times its current, 1.13 kOhm at 1 MHz (bias bench of bench/crossings.toml, tt, schematic), so VC starts near the nominal slope after the preset.

With DIR high the slope source's cascode feeds a cascoded NMOS mirror with the source's own 100 kOhm degeneration, whose NMOS steering pair takes the current out of vg2 during the ramp and out of RAMP in the hold, so the ramp rises from VREF_L at the same I/C3. A2's inverting input then sits at VREF_L, and a PMOS input pair folded into A2's NMOS mirror takes over from the NMOS pair, with the share of the top sources that the NMOS tail returned switched off, so A2 draws the same current in both directions. A rising ramp that ended high must lower the current, so in the rising hold Cf's bottom plate moves onto the held ramp while its top plate is still on VCMI, the top plate opens, and the bottom plate goes to VREF_H as the top plate joins vg1. The transfer's sign is inverted in this way, and VC, the preset and C2 serve both directions. The mirror's output is switched off with DIR low, and the reset switch across C3 and the slow-range switch carry an NMOS so that they conduct with vg2 at 0.9 V.

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| VDDA, VSSA | supply | 3.0 to 3.6 V | analog supply and ground |
| VDDD, VSSD | supply | 1.08 to 1.32 V | logic supply and ground |
| IBIAS | input | VDDA | 10 uA pushed into a diode-connected NMOS |
| VREFH, VREFL | input | VDDA | dark and bright references, 2.0 to 2.45 V and 0.9 to 1.15 V, span 1.0 to 1.45 V |
| CLK | input | VDDD | 20 MHz clock |
| RST_N | input | VDDD | asynchronous reset, active low; presets the integrator and auto-zeroes A1. RST_N must be held low until VDDA and VDDD are within their operating ranges, and asserted again after VDDA has left its range, because A1's offset on C1 is renewed only in an auto-zero. If VDDA drops and returns while RST_N stays high, the end point stays far from VREF_L. |
| RANGE | input | VDDD | 1 slow (12 bits), 0 fast (10 bits); taken at the next reset |
| DIR | input | VDDD | 1 rising ramp (VREF_L to VREF_H), 0 falling; taken at the next reset, like RANGE |
| RAMP | output | VDDA | ramp to the column comparators |
| CNT_EN | output | VDDD | count window for the column counters |

CNT_EN rises as the ramp starts in the fast range and half a clock later in the slow range. It falls half a clock after the steering edge in the fast range and at the steering edge in the slow range. The end point is the far-end ramp at the falling edge of CNT_EN.

## Drawn macro

Every analog device of the IP is drawn in one cell, ramp_analog, with the kit's PCells. layout/ramp_analog.py places the rows that the block scripts beside it draw (a1, a2, bias, slope_source, switches, cap_array and level_shifters) and routes the wires between them. The ten level shifters form a column on the left edge, which faces the sequencer, with the twenty 1.2 V phase and direction inputs as pins on that edge. steer's shifter is placed apart from the others, at the height of the steering row, the only row that its lines reach, because two of them, steer and steer_latch, are its latch's nodes, which only the latch's pull-ups raise, and the shifters of rst, samp_top, xfer and slow sit at the height of the ramp's switch rows, because long rst lines slowed the start of the falling ramp (Design failures). The shifters' 3.3 V lines run in a channel beside them, each phase next to its complement with vssa between pairs, and reach the switches from the left, ending at their last device. The latch's other node, steer_latch, runs beside steer's pair with vssa between them, and in the ramp's switch rows each phase line is shielded from its complement. The transistor rows rise from A1 through the switches of the loop, the slope source with VCMI's replica and the mirror's resistors in the same row, and the bias, to the switches of the ramp and A2. The mirror's cascode and NMOS steering pair sit beside the slope source's steering pair and its direction switches, with the steering pair's gates on the tracks of steer and steer_latch, and the mirror's pair stands beside its resistors in the slope source's row. In the row of the ramp's NMOS switches the NMOS halves of the reset and slow-range switches and Cf's static reference selection lie under their PMOS partners. The capacitor arrays are on the right, Cf, C2 and C1 in the lower rows beside A1 and C3 above a row of dummy units, and RAMP's pin is on the right edge at one of C3's buses.

The trunks of vg1, a1n, VC and Cf's top plate lie nearest the arrays, so their tracks from the rows end beyond every other trunk, and the arrays sit high enough that every bus of C3 passes above the highest track of the summing side. No RAMP, cs or phase wire therefore crosses the summing side, and the script stops if one does. A1's input pair and loads are split A-B-B-A with dummies at the ends, its mirror is placed in halves around its reference, the bias's 10/20 um NMOS units are in common centroid over three rows about its reference diode, and A2 keeps its A-B-B-A halves. A2's PMOS input pair is split A-B-B-A in the row of its NMOS pair, with b1 and b2 on tracks between vssa lines in the same order as f1 and f2, and each top source and its share form one common centroid. The mirror's pair is split A-B-B-A between dummies, each half one 20 um finger turned upright, because lying down the six fingers would make a row wider than the cell. Its two resistors lie side by side. A net that only one track carries stays within its row, and the tracks of vg2 and the mirror's input start at their first device. Every transistor's active lies within 20 um of a tie of its well: A2's NMOS input pair has a second substrate tap above its gate tracks, and the mirror's upright pair a substrate tie at each end of its group. The cell is 654.0 by 663.7 um.

| Pins | Edge | Layer |
|---|---|---|
| rst_l, steer_l, samp_top_l, samp_bot_l, xfer_l, az_l, drive_l, preset_l, slow_l, dir_l and their complements (_lb) | left | Metal2 |
| VDDA, VSSA, IBIAS, VREFH, VREFL, vcmi, a1amp, a1out, vc, vg1, a1n | bottom | Metal3 |
| vg2, a2g | top | Metal3 |
| RAMP | right | Metal4 |

a2g is A2's inverting gate and a1amp A1's output. core.spice joins them to vg2 and a1out one level up, so that the loop benches can break each loop there, and a chip joins each pair with a strap at the edge, where their pins lie 4.9 um apart with a vssa trunk between them. vc, vg1, a1n and vcmi give the benches their operating points and are left open in a chip. The script writes the macro's LEF, with each pin on its layer, MUSTJOIN on a2g and a1amp, and every metal of the cell under an obstruction.

Magic writes each finger as a transistor. The benches simulate Magic's extraction with the fingers of each device merged (layout/merge_fingers.py), which keeps every parasitic capacitance and drops the dummy transistors and MIM units whose terminals share one net, and signoff compares it with the schematic. signoff/ramp_analog.toml holds the macro's DRC, LVS, LEF and extraction and its own row, core_charge: the charge that one fast period leaves on the summing node with VC held, every phase driven at its 1.2 V pin, at most 1 fC.

![drawn macro](doc/ramp_analog.png)

## Model and sequencer

model/ramp_model.sv is a real-number SystemVerilog model of the generator that runs the real sequencer in Icarus. Its slope current table against VC and vg2, capacitors and the ramp's coupling onto vg1 and a1n as the loop weights them, A2's gain and lag, its offset and the switch steps through the sequencer and the level shifters come from block runs that the model, drift and agreement benches make at each corner through the same netlists as the transistor benches (doc/model.rst). The model carries the slow range's recovery at every corner, its INL over all 4096 codes, and 1333 fast and 437 slow frames of a 150 mV reference walk. The agreement bench compares it with the transistors over the 8 periods after a step that moves the span by 200 mV in each range, and compares the INL of one converged slow ramp.

The sequencer has a self-checking testbench around the model (bench/sequencer_tb.sv) and a reset test that asserts RST_N at each count of each range at both clock levels, in the release, at the start of period 1, in a range change and in a counted auto-zero, and checks that no output is unknown (bench/sequencer_reset.sv), both run by bench/logic.sh. flow/run.sh takes it through the kit's stock OpenROAD flow with slow and fast Liberty and a 5 % derate, reads the router's violations and each corner's slack, and runs the same testbench on the routed netlist. `make flow` runs it into build/flow.

doc/datasheet.rst is the reference manual for integrating the IP.

## Commands

The main job builds the sequencer and the drawn macro, runs the fast bench at typical on the extracted macro, then plots it to doc/fast_tt.png:

    make fast

The tests run the measurement tests and every sign-off configuration whole, then print signoff/pending:

    make test

Both install the pinned Python packages of requirements.txt first. `.ci/run` calls `make test` and prints its wall time and the summed processor time of everything it ran. `make layout` draws the macro and its LEF into build/layout, `make extracted` extracts and merges it, and `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, outside CI, into doc/crossings.rst. `make datasheet` rebuilds the tables and plots of doc/datasheet.rst from the runs that `make test` left in build/signoff (`RUNS=` names another folder), without simulating.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, which runs the benches at every corner and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. It also needs ngspice 45 with its XSPICE code models and d_cosim, Icarus Verilog 13 (the sequencer runs inside ngspice through d_cosim, and the model and logic benches run in it), KLayout's Python module ($PYTHON_EXE), Magic and Netgen (for signoff's extraction and LVS), OpenROAD, Yosys and the OpenROAD flow scripts under FLOW_HOME (the sequencer's flow), the IHP SG13G2 kit under PDK_ROOT, and Python 3.11 with numpy, matplotlib and pytest. The specification names scipy as well, but no code here imports it, so it is not installed.

## Files

| Folder | Content |
|---|---|
| circuit/ | one block a file (a1, a2, slope_source, bias, level_shifter, level_shifter_latch, level_shifter_ordered, switch_pmos, switch_tgate, switch_wide, cap_array), phase_shifters.spice (the column of level shifters), then ramp_analog.spice (the drawn macro), core.spice, sequencer_cosim.spice (the sequencer in d_cosim with its output skew and slew from phase_timing.spice, which `make flow` writes) and orrery_slope.spice |
| rtl/ | sequencer.sv |
| model/ | the real-number model, its block runs (model/blocks) and the command behind the model and agreement benches |
| flow/ | the sequencer's OpenROAD flow script, configuration and constraints |
| layout/ | the drawing of the macro, a script a block and ramp_analog.py that places them, and the finger merge of its extraction |
| bench/ | ngspice decks of the whole generator, the loop, noise, core_charge and agreement benches, the crossing configuration, and the SystemVerilog benches of the model and the sequencer; bench/blocks has the block decks, which bench/crossings.toml runs one bench and corner at a time |
| measure/ | raw-file reader, end points, recovery counts, loop gain, INL, supply current, noise and plots |
| signoff/ | the sign-off configurations, the locked limits (copies) and the pending list |
| doc/ | datasheet and its generated tables, model, design review, design failures, noise, crossings, run time, plots |
| tests/ | pytest; inputs written here are in tests/cases, planted faults in tests/faults |
