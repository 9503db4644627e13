# orrery-slope

orrery-slope is the column ramp generator of a 12-bit single-slope readout for a flat-panel X-ray detector, on IHP SG13G2 with sg13_hv devices at 3.0 to 3.6 V and 0 to 70 C. The ramp falls from VREF_H to VREF_L, both taken from dark and bright dummy pixels that drift with dose and temperature. A discrete adaptive loop corrects the slope once per period and holds the ramp's end point within 6 mV of VREF_L without trim, in a slow 12-bit range (40 us period) and a fast 10-bit range (2 us period).

## Block diagram

```
VREFH ─────────────────────────────┐
                                   (+)
VDDA ─ slope source ─ steer ─ vg2 ─(-) A2 ─── RAMP ─ column line ─ comparators
       gate = VC        │          │        │
                  to RAMP in hold  ├─ C3 ───┤  (2 or 48 units of 0.5 pF)
                                   └─ RST ──┘
VREFL ─ Cf ─ (on VREFL during the ramp, on RAMP in hold)
             └─ VCMI during the ramp, vg1 in hold
                vg1 ─ C1 ─ (-) A1 ── VC   (C2 from vg1 to VC)
                       VCMI (+)
IBIAS ─ bias mirrors ─ A1 and A2 bias, VCMI replica, slope cascode gate
CLK, RST_N, RANGE ─ sequencer (1.2 V) ─ level shifters (3.3 V) ─ switch phases; CNT_EN out
```

## Results

Every figure below comes from one `.ci/run` on a clean clone of the code as committed here, which ran `signoff run signoff/ramp.toml` and `signoff run signoff/ramp_core.toml`, both SIGNOFF PASS. The transistor benches simulate the core (A2, slope source, switches, capacitors) from its extracted layout, A1, the bias and the level shifters from their schematics with estimated wire loads, and the sequencer in d_cosim with the skew and slew of its routed outputs. signoff's values.csv marks these runs "schematic" because some cells have no layout, and its notes list A1, the bias and the three level shifters as the cells simulated from SPICE. The model rows come from the real-number model, with its parameters from block runs at the same corner through the same netlists. doc/datasheet.rst gives every figure with its bench.

<!-- results table: written by make datasheet from the run that it names -->

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| End point error, fast | 6 mV | 0.51 | 0.54 | 0.76 | fast |
| End point error, slow | 6 mV | 1.17 | 0.97 | 1.88 | slow |
| End point error, mismatch (30 samples, worst) | 6 mV | 0.55 | | | mismatch |
| Whole generator through both ranges | 6 mV | 2.18 | | | sequence |
| Recovery after a step, fast | 6 periods | 2 | 3 | 3 | fast |
| Recovery from power-up, fast | 12 periods | 2 | 3 | 2 | fast |
| Recovery after a step, slow, transistors | 6 periods | 2 | | | slow_steps |
| Recovery from power-up, slow, transistors | 12 periods | 2 | | | slow_powerup |
| Recovery after a step, slow, model | 6 periods | 2 | 3 | 3 | model |
| Recovery from power-up, slow, model | 12 periods | 2 | 3 | 2 | model |
| Loop gain g, fast | 0.5 to 1.5 | 0.989 | 0.913 | 1.043 | fast |
| Loop gain g, slow | 0.5 to 1.5 | 0.991 | 0.919 | 1.046 | slow |
| INL, fast, 10 bits, 2 to 98 % | 1.0 LSB | 0.24 | 0.19 | 0.35 | fast |
| INL, slow, 12 bits | 2.0 LSB (1.0 stretch) | 0.75 | 0.62 | 0.87 | slow |
| Phase margin, A2 | 50 deg | 77.1 | 78.3 | 75.4 | a2_loop |
| Phase margin, A1 | 55 deg | 69.4 | 69.1 | 68.7 | a1_loop |
| Supply current at 3.3 V, fast range | 1.8 mA | 1.50 | | | fast |
| Model against transistors, 8 periods after a 200 mV span step | 3 mV | 1.63 | | | agreement |
| Sequencer testbench failures | 0 | 0 | | | sequencer_tb |
| Unknown sequencer outputs after reset | 0 | 0 | | | sequencer_reset |
| Routing violations of the sequencer | 0 | 0 | | | sequencer_flow |
| Setup slack, slow and fast Liberty, 5 % derate | 0 ns | 13.47 | | | sequencer_flow |
| Hold slack, slow and fast Liberty, 5 % derate | 0 ns | 0.119 | | | sequencer_flow |
| Ramp noise, slow, estimate from .noise (stretch) | 0.15 mV | 0.131 | 0.122 | 0.143 | noise |
| INL, slow, all 4096 codes, model (project row) | 2 LSB | 0.26 | 0.22 | 0.31 | model |
| End point over 1000 frames of 150 mV reference drift, model (project row) | 6 mV | 1.36 | 1.28 | 1.34 | model |
| Ramp below VREF_H when counting starts, fast (project row) | 6 mV | 0.27 | 0.30 | 0.24 | fast |
| Ramp below VREF_H when counting starts, slow (project row) | 6 mV | 0.82 | 0.89 | 0.79 | slow |
| Sequencer testbench on the routed netlist (project row) | 0 | 0 | | | sequencer_flow |
| Charge left on the summing node a period, VC held (project row, drawn core alone) | 1 fC | -0.01 | 0.11 | -0.12 | core_charge |

<!-- end of the results table -->

The loop gain is the worse of the two steps that move the span by 200 mV, and the recovery after a step the slowest step. The fast end point comes from the periods right after the counter auto-zero, which scatter by up to 0.8 mV from period to period before later periods repeat (fast, tt, extracted core). The simulator's own INL floor, from an ideal current into an ideal capacitor on the same count window and options, is below 0.0001 LSB in both ranges (inl_floor_lsb of the fast and slow benches). The slow-range INL is a bow of 0.6 to 0.9 LSB, where the schematic gave 0.01 LSB, and the periods right after a range change end up to 2.2 mV off (sequence, tt, extracted core), both from parasitic coupling that remains in the drawn core (doc/failures.rst). The ramp noise includes the continuous term from .noise and the sampled kT/C terms of the C3 reset and the Cf sample (doc/noise.rst).

The four planted faults are caught: A1's Miller capacitor wired past its nulling resistor fails pm_a1, the bias's cascode-gate diode drawn ten times too wide takes the model's loop gain to 0.20 and 0.35 and fails model_recovery_slow, a samp_bot phase that opens one clock late and overlaps the transfer fails the sequencer's testbench, and a phase line drawn in place of the shield beside Cf's summing plate fails core_charge. `make crossings` ran each block's shortest bench at the crossings of the specification's ranges, and every limited figure passed (doc/crossings.rst).

The run took 1244 s of wall time on 8 cores and 97.9 minutes of summed processor time, as `.ci/run` prints them, against a budget of 35 minutes and 200 summed minutes. The commit that recorded these figures ran again in 1461 s and 104.9 minutes, with the same values.csv. slow_powerup, the longest run, starts after the fast, slow and mismatch runs and sets the wall time (doc/run_time.rst).

![fast bench at tt](doc/fast_tt.png)

![slow-range INL at tt](doc/inl_slow_tt.png)

## How it works

A2 with C3 is a Miller integrator whose virtual ground vg2 sits at VREF_H. During the ramp a degenerated PMOS slope source drives a constant current into vg2, so the ramp falls at I/C3. At the steering edge the current is turned into RAMP, where A2 sinks it, and the ramp holds its end voltage. It returns to vg2 at the clock edge that opens the reset switch, so no slope current crosses that switch while it opens. Cf, which sampled VREF_L against VCMI during the ramp, is then switched between the held ramp and vg1, the summing node of A1. A1 with C2 integrates the charge Cf (VREF_L - V_end) onto VC, the gate of the slope source, so a ramp that ended high makes the next one steeper. The per-period loop gain is g = (Cf/C2) K with K = (gm/I)(VREF_H - VREF_L). K is 7.2 at a 1.3 V span (slope_source bench of bench/crossings.toml, tt, schematic), and C2 is sized for g = 1.0 at typical.

The slope current is the same in both ranges. The ramp lasts 30 clocks with C3 = 1 pF or 720 clocks with C3 = 24 pF, so a range change needs no re-convergence. A1 is auto-zeroed on C1 at power-up, after each range change and in every 64th reset (the first of them after period 2), and drives VC through every other phase, so no switch opens on VC in ordinary periods. VCMI, A1's reference input, is a replica of the slope source at 184 times its current, 1.13 kOhm at 1 MHz (bias bench of bench/crossings.toml, tt, schematic), so VC starts near the nominal slope after the preset.

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| VDDA, VSSA | supply | 3.0 to 3.6 V | analog supply and ground |
| VDDD, VSSD | supply | 1.08 to 1.32 V | logic supply and ground |
| IBIAS | input | VDDA | 10 uA pushed into a diode-connected NMOS |
| VREFH, VREFL | input | VDDA | dark and bright references, 2.0 to 2.45 V and 0.9 to 1.15 V, span 1.0 to 1.45 V |
| CLK | input | VDDD | 20 MHz clock |
| RST_N | input | VDDD | asynchronous reset, active low; presets the integrator and auto-zeroes A1 |
| RANGE | input | VDDD | 1 slow (12 bits), 0 fast (10 bits); taken at the next reset |
| RAMP | output | VDDA | ramp to the column comparators |
| CNT_EN | output | VDDD | count window for the column counters |

CNT_EN rises when the reset switch opens in the fast range and half a clock later in the slow range. It falls half a clock after the steering edge in the fast range and at the steering edge in the slow range. The end point is the far-end ramp at the falling edge of CNT_EN.

## Drawn core

A2, the slope source, every switch with its dummies and the capacitor arrays are drawn as one cell, ramp_core, by layout/ramp_core.py with the kit's PCells. A1, the bias and the level shifters stay schematic outside it. The capacitor units form two arrays in common centroid inside a ring of dummy units: Cf, C2 and C1 in the lower rows, C3 in the upper rows, with a row of dummies between, so that no RAMP plate or bus lies beside the integrator's summing node. The two fast C3 units sit on a diagonal at the centre of C3's rows with dummy units around them. A2's input pair, mirrors, cascodes and top sources are each split into two halves placed A-B-B-A, the 100 kOhm rppd is one bent body, and every switch sits between its dummies. A vssa line runs between every two nets in the wiring channel and in the capacitor buses, except RAMP and cs in C3's rows, whose coupling gives the slow C3 its share of what the switches and wiring add to the fast one. The cell is 532.7 by 363.9 um.

Magic writes each finger as a transistor, which made the extracted core three times slower to simulate than its schematic. The benches simulate Magic's extraction with the fingers of each device merged (layout/merge_fingers.py), which keeps every parasitic capacitance, and signoff compares it with the schematic. signoff/ramp_core.toml holds the drawn core's DRC, LVS and extraction and its own row, core_charge: the charge that one fast period leaves on the summing node with VC held, at most 1 fC.

![drawn core](doc/ramp_core.png)

## Model and sequencer

model/ramp_model.sv is a real-number SystemVerilog model of the generator that runs the real sequencer in Icarus. Its slope current table, capacitors, A2 offset and switch steps come from block runs that the model and agreement benches make at each corner through the same netlists as the transistor benches (doc/model.rst). The model carries the slow range's recovery at every corner, its INL over all 4096 codes and 1000 frames of reference drift, and the agreement bench compares it with the transistors over the 8 periods after a step that moves the span by 200 mV.

The sequencer has a self-checking testbench around the model (bench/sequencer_tb.sv) and a reset test that asserts RST_N at each count of each range at both clock levels, in the release, at the start of period 1, in a range change and in a counted auto-zero, and checks that no output is unknown (bench/sequencer_reset.sv), both run by bench/logic.sh. flow/run.sh takes it through the kit's stock OpenROAD flow with slow and fast Liberty and a 5 % derate, reads the router's violations and each corner's slack, and runs the same testbench on the routed netlist. `make flow` runs it into build/flow.

doc/datasheet.rst is the reference manual for integrating the IP.

## Commands

The main job builds the sequencer and the drawn core, runs the fast bench at typical on the extracted core, then plots it to doc/fast_tt.png:

    make fast

The tests run the measurement tests and every sign-off configuration whole, then print signoff/pending:

    make test

Both install the pinned Python packages of requirements.txt first. `.ci/run` calls `make test` and prints its wall time and the summed processor time of everything it ran. `make layout` draws the core into build/layout, `make extracted` extracts and merges it, and `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, outside CI, into doc/crossings.rst. `make datasheet` rebuilds the tables and plots of doc/datasheet.rst from the runs that `make test` left in build/signoff (`RUNS=` names another folder), without simulating.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, which runs the benches at every corner and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. It also needs ngspice 45 with its XSPICE code models and d_cosim, Icarus Verilog 13 (the sequencer runs inside ngspice through d_cosim, and the model and logic benches run in it), KLayout's Python module ($PYTHON_EXE), Magic and Netgen (for signoff's extraction and LVS), OpenROAD, Yosys and the OpenROAD flow scripts under FLOW_HOME (the sequencer's flow), the IHP SG13G2 kit under PDK_ROOT, and Python 3.11 with numpy, matplotlib and pytest. The specification names scipy as well, but no code here imports it, so it is not installed.

## Files

| Folder | Content |
|---|---|
| circuit/ | one block a file (a1, a2, slope_source, bias, level_shifter, level_shifter_latch, level_shifter_ordered, switch_pmos, switch_tgate, switch_wide, cap_array), then ramp_core.spice (the drawn cell), core.spice, phase_shifters.spice (the row of level shifters), sequencer_cosim.spice (the sequencer in d_cosim with its output skew and slew from phase_timing.spice, which `make flow` writes) and orrery_slope.spice |
| rtl/ | sequencer.sv |
| model/ | the real-number model, its block runs (model/blocks) and the command behind the model and agreement benches |
| flow/ | the sequencer's OpenROAD flow script, configuration and constraints |
| layout/ | the drawing script of ramp_core and the finger merge of its extraction |
| bench/ | ngspice decks of the whole generator, the loop, noise, core_charge and agreement benches, the crossing configuration, and the SystemVerilog benches of the model and the sequencer; bench/blocks has the block decks, which bench/crossings.toml runs one bench and corner at a time |
| measure/ | raw-file reader, end points, recovery counts, loop gain, INL, supply current, noise and plots |
| signoff/ | the sign-off configurations, the locked limits (copies) and the pending list |
| doc/ | datasheet and its generated tables, model, design review, design failures, noise, crossings, run time, plots |
| tests/ | pytest; inputs written here are in tests/cases, planted faults in tests/faults |
