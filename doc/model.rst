Real-number model
=================

model/ramp_model.sv is a SystemVerilog model of the generator with real variables. It contains the real sequencer (rtl/sequencer.sv) and follows its phases at every clock edge, 1 ps after the edge, when the sequencer has settled. It runs in Icarus, in the model and agreement benches and in the sequencer's own testbench. Its parameters come from block runs at the corner, written to a parameter file that the model reads at its start.

Equations
---------

While the current is steered into vg2, the model advances the ramp in steps of half a clock. A1 holds its input a1n, so charge that the falling ramp couples onto vg1 reaches VC as q/C2, and charge coupled onto a1n reaches VC as q (C1 + C2 + Cp)/(C1 C2), about 4.3 times as much. VC during the ramp is therefore

.. math::

   V_C' = V_C + k\,(V_{top} - V_{ramp}),
   \qquad k = \frac{C_{r,vg1}}{C_2} + C_{r,a1n}\,\frac{C_1 + C_2 + C_p}{C_1 C_2}

where C_r,vg1 and C_r,a1n are the ramp's couplings onto vg1 and a1n, and Cp is the capacitance of vg1 to every net other than C1's and C2's. In the fast range cs is tied to the ramp, so cs's couplings onto the same two nets add to them. This term is the bow of the slow ramp.

The slope current I(V_vg2, V_C') is interpolated linearly in both from a table. vg2 does not stay at VREF_H, because A2's gain is finite:

.. math::

   V_{vg2} = V_{REFH} + \Delta V_2(V_{REFH}, V_{REFH} - V_{ramp})

The current charges C3 with q, and A2 takes that charge up a first-order lag τ behind, also after the steering edge. The ramp is

.. math::

   V_{ramp} = V_{top} - \frac{q_\tau}{C_3} + \Delta V_2(V_{ramp}) - \Delta V_2(V_{top}),
   \qquad V_{top} = V_{REFH} + V_{os2}

with C3 the fast or slow capacitance of the range in force and V_os2 A2's offset in reset. A negative τ is a lead, the drop of the current across the switch in series with the slow C3.

The end point is the far end of the column line at the falling edge of CNT_EN. Where CNT_EN falls at the steering edge itself (slow range), the far end lags the ramp by the line's Elmore delay (3 ns) times the slope. Where it falls half a clock later (fast range), the line has settled.

When Cf leaves VREF_L its level is kept, and when the transfer phase starts Cf's charge moves onto C2:

.. math::

   V_C \leftarrow V_C + \frac{C_f}{C_2}\,(V_{REFL} - V_{ramp}) + \Delta V_{sw}

ΔV_sw is the step that the switch network leaves on VC in a period with no signal. At the end of each auto-zero VC moves by a further ΔV_az. While the preset is on, VC sits at V_pre. A range change only switches C3, its lag and the ramp's length, as in the circuit.

Rising ramp
-----------

The model takes the direction from the sequencer's dir line, which changes at the decision in the reset, as the circuit does. With DIR high the mirror draws the slope current out of vg2, A2 holds vg2 at VREF_L, and the ramp rises:

.. math::

   V_{ramp} = V_{start} + \frac{q_\tau}{C_3} + \Delta V_{2r}(V_{ramp}) - \Delta V_{2r}(V_{start}),
   \qquad V_{start} = V_{REFL} + V_{os2r}

q is now the charge of the mirror's current I_M(V_vg2, V_C'), which has a table of its own and so carries the mirror ratio M. ΔV_2r is A2's input, vg2 - VREF_L, against the ramp's rise above VREF_L, and V_os2r and τ are A2's offset and lag in the rising configuration. V_C' follows the ramp's coupling as in the falling ramp, with V_start in place of V_top.

Cf's switches run in the rising order. Cf keeps the held ramp against VCMI when samp_bot opens, and the transfer moves its bottom plate to VREF_H:

.. math::

   V_C \leftarrow V_C + \frac{C_f}{C_2}\,(V_{ramp} - V_{REFH}) + \Delta V_{sw,r}

Cf's ramp-side plate leaves each rising transfer at VREF_H and closes onto the held ramp half a clock after the steering edge, one clock before samp_bot opens. The charge of that jump has not all settled through samp_bot and VCMI by then, so the plate keeps a share ρ of it, and the model holds

.. math::

   V_{held} = V_{ramp} - \rho(V_{REFH})\,(V_{ramp} - V_{REFH}')

with V_REFH' the reference of the last rising transfer. Near convergence the jump is the end point error itself, and ρ lowers the rising loop gain by about 6 %. After a reference step the jump also carries VREF_H's move, which raises the gain over a step where VREF_H moves further than the span, as in both steps of the fast bench. The first rising period after a falling one keeps its plate on the ramp from the reset on, so its plate does not jump. The agreement bench's fast deck, rerun with Cf's plates, VC and the phases saved (tt, ramp_analog extracted), showed it. In the first period after the rising step the plate jumped by 97 mV and VC moved 0.77 mV further than the held ramp and the switch step give, and in the next period the ramp ended 5.8 mV above VREF_H.

A ramp that ends high therefore raises VC and lowers the current, and the loop gain is

.. math::

   g_r = \frac{C_f}{C_2}\, g_{m,M} \frac{t_{ramp}}{C_3}, \qquad g_{m,M} = -\frac{dI_M}{dV_C} = M g_m

ΔV_sw,r and ΔV_az,r are the switch steps of the rising order. The preset, C2 and VC are the same in both directions, so a direction change carries VC over and the first rising period is off by the mirror's error alone.

Parameters
----------

The model, drift and agreement benches and the sequencer's testbench make their own block runs (model/characterise.py, decks in model/blocks/) through the corner's header and the netlist that signoff gives them, so every analog block is the macro's extraction.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Parameter
     - Block run
   * - I(V_vg2, V_C)
     - DC sweep of the slope current into vg2 held at 2.00, 2.15, 2.30 and 2.45 V, with the bias's cascode gate, VC over A1's output range in 2 mV steps
   * - C3, Cf, C2, C1, the couplings
     - the MIM units and parasitic capacitances of the macro's netlist, each unit at the value that an AC run of one unit gives at the corner
   * - Cp
     - AC run of vg1 with VC, a1n, vg2 and the ramp held, A1 in drive and the ramp's phases, less C1 and C2
   * - V_os2
     - operating point of the core in reset, current steered into the ramp
   * - ΔV_2
     - DC sweep of the core with the reset open, the slope current steered into the ramp and the column line on it. A current pushed into vg2 leaves through 10 MOhm to the ramp, so the ramp settles up to 1.5 V below VREF_H, at each of the four VREF_H levels
   * - τ
     - the same deck's AC response of the ramp to that current at 2 MHz, with the fast and with the slow C3
   * - ΔV_sw, ΔV_az, V_pre
     - transient of four fast periods with the sequencer in d_cosim, the nine level shifters and the core with A1 and the bias. The ramp is held at VREF_L, and the reset, steering and range lines are tied at the core's pins, reset closed and the current in the ramp, so only switch charge moves VC. VC is read at clock 20 of each period. The auto-zero falls in the reset after period 2, so period 3 against period 4 gives ΔV_sw and period 2 against period 3 gives ΔV_sw + ΔV_az. V_pre is VC in period 1 less ΔV_az.
   * - I_M(V_vg2, V_C)
     - DC sweep of the mirror's current out of vg2 with DIR high, vg2 held at 0.9, 1.0, 1.1 and 1.2 V, VC as for I
   * - V_os2r, ΔV_2r, τ_r
     - the runs of V_os2, ΔV_2 and τ with DIR high, V_os2r against VREF_L. The current is drawn out of vg2, so the ramp settles above it, and ΔV_2r is tabled up to a rise of 1.3 V at each of the four VREF_L levels, which A2 reaches at the low supply. Beyond it the model holds the last value.
   * - ΔV_sw,r, ΔV_az,r
     - the switch-charge run with DIR high and the ramp held at VREF_H
   * - ρ(V_REFH)
     - the switch-charge run with DIR high over 16 periods, with the ramp source and VREF_H stepped together in each period's ramp to 50 mV below and above 2.00, 2.15, 2.30 and 2.45 V by turns. The held ramp then meets VREF_H in transfer, and VC's step against the plate's jump gives ρ at each level.

At tt (model bench, tt, ramp_analog extracted, clean-clone CI run) C1 is 4.020 pF and Cp 0.327 pF. The macro's extraction holds no capacitance from the ramp or cs to vg1 or a1n, so k is zero in both ranges, where the drawn core's crossings gave 205.7 uV/V slow and 365.8 uV/V fast. τ is 8.1 ns with the fast C3 and -0.62 ns with the slow C3. Through the level shifters ΔV_sw is -1 uV and ΔV_az +27 uV, where the drawn core with schematic level shifters gave -77 uV and +37 uV. With the latch level shifters of the first release, which turned a switch's dummies on before the switch turned off (design review, H1), the same block run gave -122 uV and -174 uV.

In the rising configuration at tt (model bench, tt, ramp_analog schematic) the mirror returns 0.998 of the slope current at the VC of a 1.3 V span, V_os2r is -0.57 mV, and τ_r is 16.6 ns with the fast C3 and 17.6 ns with the slow C3, where the falling ramp has 8.8 ns and -0.34 ns on the same netlist. ΔV_sw,r is -103 uV and ΔV_az,r +6 uV, against -2 uV and +19 uV falling.

The parameter file holds the scalars as name-value lines, then each table as a line ``table NAME LEVELS POINTS`` followed by one line a point (level, x, value). ``python3 -m model params FILE`` writes it alone.

Loop gain
---------

The tangent loop gain at the converged point, (Cf/C2) gm t_ramp / C3 with gm = dI/dVC, is 1.023 at tt for a span of 1.3 V. gm falls with the slope current, so a step that moves the span by 200 mV measures the secant between the two spans. The model gives 0.996 for the agreement bench's fast step and the transistors 1.003 (model bench and agreement bench, tt, ramp_analog extracted).

In rising mode the tangent loop gain at a span of 1.3 V with VREF_L at 1.0 V is 1.026, against 1.029 falling on the same netlist, and the model bench's steps give 1.000 in both ranges, against 1.002 falling (model bench, tt, ramp_analog schematic).

The rising slow ramp's INL is 0.42 LSB in the model, against 0.008 LSB falling (model bench, tt, ramp_analog schematic). It comes from A2's lag at the start of the ramp. With the slow C3 the falling lag is cancelled by the lead of the slow-range switch in series with C3, while the rising lag is 17.6 ns. A first-order lag of τ leaves the ramp τ (1 - exp(-t/τ)) behind its ideal time. The first code, half a clock after the start, is 0.76 τ late and the codes a few τ later are τ late, so they lie up to 0.24 τ off the line through the end codes, about 0.5 LSB of 8.8 ns at 17.6 ns.

Agreement
---------

The agreement bench runs two transistor decks of the whole generator at once, with the macro's extraction, and the model from the same corner's block runs. Both step from 2.300/1.000 V to 2.000/0.900 V, which moves the span by 200 mV, and the end points of the 8 periods after the step are compared:

* bench/agreement.sp: fast range, the step in the reset of period 6, periods 7 to 14 compared. DIR is then taken at the reset of period 14, and after four rising periods the references step back to 2.300/1.000 V in the reset of period 18, which moves the span by 200 mV the other way. Rising periods 19 to 26 give max_diff_mv_rising.
* bench/agreement_slow.sp: 4 fast periods, the range taken at the reset of period 4, slow period 5 and the step in its reset, slow periods 6 to 13 compared. Slow period 5 is the converged slow ramp whose INL over all 4096 codes, endpoint fit over the count window, is taken from the transistors' far end and from the model.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15 20

   * - Figure (agreement bench, tt, ramp_analog extracted)
     - Model
     - Transistors
     - Largest difference
   * - End point, fast periods 7 to 14
     -
     -
     - 0.87 mV
   * - End point, slow periods 6 to 13
     -
     -
     - 1.31 mV
   * - End point before the step, fast period 6 and slow period 5
     -
     -
     - 0.22 mV, 0.71 mV
   * - Loop gain over the step, fast and slow
     - 0.996, 0.995
     - 1.003, 1.004
     -
   * - INL of slow period 5
     - 0.0095 LSB
     - 0.0123 LSB
     - 0.0027 LSB

At the other corners the model bench's slow INL is 0.008 LSB (ss_cold) and 0.014 LSB (ff_hot), against 0.018 and 0.007 LSB from the slow bench of the same clean-clone CI run (ramp_analog extracted), and 0.010 LSB against 0.013 LSB at tt. With no coupling left onto the summing side, what the model carries of the slow ramp's shape is A2's finite gain and the slope current's dependence on vg2.

The rows of the project, model_agreement_slow (at most 3 mV), model_inl_agreement (at most 0.3 LSB) and model_agreement_rising (at most 3 mV), stand beside the specification's model_agreement at tt. The bench took 751 s of wall time at tt in the clean-clone CI run, most of it the 366 us of the slow deck, which runs beside the fast one.

Reference drift
---------------

The drift bench runs the model through the references' walk in each range and takes the worst end point error after the first 8 periods. Every step lands at the start of a reset and is 150/43 = 3.49 mV. A cycle holds seven segments, each of 43 steps or of 40 alternating steps:

#. VREF_H from 2.30 to 2.45 V, with VREF_L at 1.05 V, so the span grows by r a period.
#. VREF_H 3.49 mV lower and back, every other period.
#. both references 150 mV lower together.
#. VREF_L back to 1.05 V, so the span shrinks by r a period.
#. VREF_L 3.49 mV higher and back, every other period.
#. VREF_H down to 2.15 V and back up to 2.30 V, in two segments.

A first-order loop e[n+1] = (1 - g) e[n] + r[n] stays r/g off while the span moves one way and r/(2 - g) off while it moves back and forth, so a loop gain of 0.5 or 1.5 leaves 7 mV against the limit of 6 mV. A1's auto-zero falls in every 64th reset and moves one end point by about 1.1 mV. Each segment therefore starts 8 periods after an auto-zero and ends at least 8 periods before the next, so the figure weighs the loop gain and not where an auto-zero falls. The fast range runs three cycles (1333 frames after the first 8) and the slow range one (437 frames).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Worst end point error (drift bench, ramp_analog extracted)
     - tt
     - ss_cold
     - ff_hot
   * - fast range
     - 4.86 mV
     - 4.95 mV
     - 5.36 mV
   * - slow range
     - 3.74 mV
     - 4.09 mV
     - 4.10 mV

With the drawn core the fast range gave 4.32, 4.48 and 4.76 mV. On the macro the model's settled fast end point at 2.300/1.050 V lies 1.07 mV above VREF_L at tt (drift bench, tt), close to the transistors' 0.92 mV (fast bench, tt, extracted macro), and a walk that moves the span one way adds about r/g to it.

tests/test_model_drift.py writes a parameter file from tests/cases/model/params_tt.txt with C2 scaled so that the tangent g at a span of 1.3 V is 0.49, and another for 1.51, and runs the fast range of the drift figure on each, which is enough to fail the row. The case is the parameter file of a model bench run at tt on the macro's schematic. The planted files give 8.56 mV and 9.02 mV, and the case as characterised 5.06 mV over both ranges. Run through both ranges, the two planted files gave the same 8.56 mV and 9.02 mV for the row's figure, with 7.52 mV and 7.74 mV in the slow range.

Sequencer testbench and noise estimate
--------------------------------------

bench/logic.sh runs ``python3 -m model params`` before the sequencer's testbench, through the header and netlist that signoff gives the sequencer_tb and sequencer_flow benches at typical, and passes the file to the model. Outside signoff, MODEL_PARAMS must name a parameter file that such a run wrote.

The noise bench's post runs ``python3 -m model loop`` in the noise run's folder. signoff gives a deck's post no header file, so the command takes the corner's model lines from the head of the run's own deck, runs the unit capacitor and the slope current with them and the run's netlist, and writes the slow C3, Cf and the tangent g at a span of 1.3 V to loop.txt, which the noise measurement reads.
