Real-number model
=================

model/ramp_model.sv is a SystemVerilog model of the generator with real variables. It contains the real sequencer (rtl/sequencer.sv) and follows its phases at every clock edge, 1 ps after the edge, when the sequencer has settled. It runs in Icarus, in the model and agreement benches and in the sequencer's own testbench.

Equations
---------

During the ramp (reset switch open, current steered into vg2) the ramp falls in steps of half a clock:

.. math::

   V_{ramp} \leftarrow V_{ramp} - \frac{I(V_C')}{C_3} \cdot 25\,\mathrm{ns},
   \qquad V_C' = V_C + \frac{C_c}{C_2}\,(V_{top} - V_{ramp})

where I(VC) is the slope current that the block runs tabulate against VC, C3 is the fast or slow capacitance of the range in force, and Cc is the ramp's coupling into the summing side (vg1 and A1's inverting input), which A1 answers by moving VC during the ramp. This coupling is the bow of the slow ramp. While the reset switch is closed the ramp sits at V_top = VREF_H + Vos2, with Vos2 the offset of A2 in reset.

At the steering edge the ramp holds. The end point is the far end of the column line at the falling edge of CNT_EN. Where CNT_EN falls at the steering edge itself (slow range), the far end lags the held ramp by the line's Elmore delay (3 ns) times the slope. Where it falls half a clock later (fast range), the line has settled.

When Cf leaves VREF_L its level is kept, and when the transfer phase starts Cf's charge moves onto C2:

.. math::

   V_C \leftarrow V_C + \frac{C_f}{C_2}\,(V_{REFL} - V_{held}) + \Delta V_{sw}

ΔV_sw is the step that the switch network leaves on VC in a period with no signal. At the end of each auto-zero VC moves by a further ΔV_az, the auto-zero residual. While the preset is on, VC sits at VCMI. A range change only switches C3 and the ramp's length, as in the circuit.

Parameters
----------

The model bench and the agreement bench make their own block runs at the corner (model/characterise.py, decks in model/blocks/), through the corner's header and the netlist that signoff gives them, so the drawn core is its extraction:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Parameter
     - Block run
   * - I(VC)
     - DC sweep of the slope current into vg2 held at VREF_H (2.00, 2.15, 2.30 and 2.45 V), with the bias's cascode gate, VC over A1's output range in 2 mV steps
   * - C3, Cf, C2, Cc
     - the MIM units and parasitic capacitances of the drawn core's netlist, each unit at the value that an AC run of one unit gives at the corner
   * - Vos2
     - operating point of the core in reset, current steered into the ramp
   * - VCMI
     - operating point of the bias
   * - ΔV_sw, ΔV_az
     - transient of the core with A1 and the bias, the ramp held at VREF_L and the hold and reset phases of four fast periods, the third with an auto-zero

Loop gain
---------

The tangent loop gain at the converged point, (Cf/C2) gm t_ramp / C3 with gm = dI/dVC, is 1.014 at tt for a span of 1.3 V. The fast bench measures 0.989 after each of its two steps that move the span by 200 mV. The difference comes from the slope source: gm falls with the slope current, by 5.6 % from 0.87 uA (span 1.3 V) to 0.74 uA (span 1.1 V), so the tangent g is 0.957 at a span of 1.1 V, and a step between the two spans measures the secant over the step. The model, which takes I(VC) as a table, gives 0.986 for the same steps (model bench, tt, extracted core).

Agreement
---------

The agreement bench runs the whole generator in transistors (bench/agreement.sp, fast range, extracted core) and the model from the same corner's block runs through a step from 2.300/1.000 V to 2.000/0.900 V, which moves the span by 200 mV, and compares the end points of the 8 periods after the step. In the last clean-clone CI run the model's end points lay 0.5 to 1.6 mV below the transistors' (agreement bench, tt, extracted core), and the loop gain over the step read 0.986 for the model and 0.989 for the transistors. Most of it is the settled offset (0.3 to 1.0 mV before the step), which comes from charge that the model's block runs do not see and from the transistors' scatter from period to period.
