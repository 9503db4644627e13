orrery-slope ramp generator
===========================

orrery-slope is the column ramp generator of a 12-bit single-slope readout for a flat-panel X-ray detector. It is built on IHP SG13G2 from sg13_hv devices and runs from a 3.0 to 3.6 V analog supply over 0 to 70 C. The ramp falls from VREF_H to VREF_L, or with DIR high rises from VREF_L to VREF_H, two references taken from dark and bright dummy pixels that drift with dose and temperature. A discrete loop corrects the slope once per period, so the end point of the ramp stays within 6 mV of VREF_L, or of VREF_H in the rising ramp, with no trim while the references drift. Two ranges are provided, a slow 12-bit range with a 40 us period and a fast 10-bit range with a 2 us period.

Block diagram
-------------

::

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
    CLK, RST_N, RANGE, DIR ─ sequencer (1.2 V) ─ level shifters (3.3 V) ─ switch phases; CNT_EN out

A2 and C3 form a Miller integrator whose inverting input vg2 is held at VREF_H. While the ramp runs, a degenerated and cascoded PMOS slope source drives its current into vg2, and RAMP falls at that current over C3. At the steering edge the current is turned into RAMP, where A2 sinks it, and RAMP holds its end voltage. Cf has sampled VREF_L against VCMI during the ramp. In the hold phase it is switched between the held ramp and vg1, the summing node of A1, so A1 and C2 integrate the charge Cf (VREF_L - V_end) onto VC, the gate of the slope source. A ramp that ended high makes the next one steeper. The error therefore falls by the factor 1 - g in every period, where the loop gain is g = (Cf/C2) K and K = (gm/I)(VREF_H - VREF_L). C2 is sized for g = 1 at typical with a span of 1.3 V.

With DIR high the ramp rises. The slope source and VC stay as they are, and the source's cascode feeds an NMOS mirror of the same degeneration, whose own steering pair takes the current out of vg2 during the ramp and out of RAMP in the hold. A2's inverting input then sits at VREF_L, where a PMOS input pair folded into A2's NMOS mirror takes over from the NMOS pair, and the share of A2's top sources that the NMOS tail returned is switched off, so A2 draws the same current in both directions. A rising ramp that ended high must lower the current, so the transfer is inverted by the order of Cf's switches. In the hold Cf's bottom plate moves onto the held ramp while its top plate is still on VCMI, the top plate opens, and then the bottom plate goes to VREF_H as the top plate joins vg1, which moves Cf (V_end - VREF_H) onto C2. The loop gain is that of the falling ramp times the mirror's ratio, so VC, the preset and C2 serve both directions, and a direction change needs no preset or auto-zero. The reset switch across C3 and the slow-range switch carry an NMOS beside their PMOS, so they conduct with vg2 at 0.9 V.

The slope current is the same in both ranges. The fast ramp lasts 30 clocks on two C3 units and the slow ramp 720 clocks on 48, so a range change needs no new convergence. A1 is auto-zeroed on C1 at power-up, after each range change and in every 64th reset, and drives VC through every other phase, so no switch opens on VC in ordinary periods. VCMI, A1's reference input, is the gate of a replica of the slope source, so VC starts near the nominal slope after the preset.

Every analog device, from the level shifters to RAMP, is drawn in one macro, ramp_analog, and the sequencer is synthesised logic on the 1.2 V supply beside it. Each level shifter takes a phase and its complement from the sequencer and drives two lines at VDDA. The phases of the switches with dummies (rst, samp_bot, az, drive and preset) use the ordered level shifter, a cross-coupled latch whose main line drives the switch and whose dummy line is that line inverted, so the dummies turn on only after the switch has turned off. The transfer phase uses the buffered level shifter, whose output inverters give the same order. The steering phase uses the ordered level shifter with its inputs crossed, so that steer is its main line and steer_b follows it at both edges: the slope source's steering pair makes before it breaks at the start of a ramp, where vg2 and RAMP sit together at the reset level, and the slope current reaches vg2 as the window opens, while at the end of a ramp, where the two lie a span apart, the pair breaks before it makes. The samp_top and slow phases, which drive transmission gates and the range switch, use the latch alone.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 14 60

   * - Port
     - Direction
     - Domain
     - Description
   * - VDDA, VSSA
     - supply
     - analog
     - Analog supply and ground
   * - VDDD, VSSD
     - supply
     - logic
     - Logic supply and ground of the sequencer
   * - IBIAS
     - input
     - VDDA
     - Bias current pushed into a diode-connected NMOS
   * - VREFH
     - input
     - VDDA
     - Dark reference, the start of the ramp
   * - VREFL
     - input
     - VDDA
     - Bright reference, the end of the ramp
   * - CLK
     - input
     - VDDD
     - Clock of the sequencer
   * - RST_N
     - input
     - VDDD
     - Asynchronous reset, active low. Presets the integrator and auto-zeroes A1. RST_N must be held low until VDDA and VDDD are within their operating ranges, and asserted again after VDDA has left its range, because A1's offset on C1 is renewed only in an auto-zero. If VDDA drops and returns while RST_N stays high, the end point stays far from VREF_L.
   * - RANGE
     - input
     - VDDD
     - 1 selects the slow range, 0 the fast range. Taken at the next reset.
   * - DIR
     - input
     - VDDD
     - 1 selects the rising ramp, 0 the falling ramp. Taken at the next reset, like RANGE.
   * - RAMP
     - output
     - VDDA
     - Ramp to the column comparators
   * - CNT_EN
     - output
     - VDDD
     - Count window of the column counters

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDDA
     - 3.0
     - 3.3
     - 3.6
     - V
   * - VDDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - IBIAS
     -
     - 10
     -
     - uA
   * - VREFH
     - 2.0
     - 2.3
     - 2.45
     - V
   * - VREFL
     - 0.9
     - 1.0
     - 1.15
     - V
   * - Span, VREFH - VREFL
     - 1.0
     - 1.3
     - 1.45
     - V
   * - CLK frequency
     -
     - 20
     -
     - MHz

Every characteristic below was simulated with the references fed through 1 kOhm, CLK, RST_N, RANGE and DIR through 50 Ohm with 1 ns edges, RAMP driving a column line of five sections of 100 Ohm and 2 pF, and 50 fF on CNT_EN. The ramp is measured at the far end of that line. A larger load on RAMP or a stiffer or softer reference source was not simulated. The supplies rise in 1 us and RST_N rises 1 us later in every bench. RST_N must be held low until VDDA and VDDD are within their operating ranges, and asserted again after VDDA has left its range, because A1's offset on C1 is renewed only in an auto-zero. If VDDA drops and returns while RST_N stays high, the end point stays far from VREF_L.

Timing
------

One clock is 50 ns. Clock edges are counted within a period. Edge n is the rising edge at which the sequencer's counter reaches n, and n.5 is the falling edge half a clock later. A period starts at edge 0, when the slope current returns to vg2 and the ramp starts. The fast period has 40 clocks and the slow period 800. DIR selects the order of the hold, in which the rising order takes one clock more than the falling order out of its reset.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Event
     - Fast, falling
     - Fast, rising
     - Slow, falling
     - Slow, rising
   * - Reset switch across C3 opens
     - -0.5
     - 0
     - 0
     - 0
   * - Slope current into vg2, ramp starts
     - 0
     - 0
     - 0
     - 0
   * - CNT_EN rises
     - 0
     - 0
     - 0.5
     - 0.5
   * - Steering edge, slope current into RAMP, ramp held
     - 30
     - 30
     - 720
     - 720
   * - CNT_EN falls
     - 30.5
     - 30.5
     - 720
     - 720
   * - Cf on the held ramp through samp_top
     -
     - 30.5 to 32
     -
     - 720.5 to 722
   * - Cf's switch to VCMI opens
     - 30.5
     - 31.5
     - 720.5
     - 721.5
   * - Cf leaves VREFL
     - 31
     -
     - 721
     -
   * - Charge transfer, Cf on the held ramp (falling) or VREFH (rising) and on vg1
     - 31.5 to 33
     - 32.5 to 34
     - 721.5 to 723
     - 722.5 to 724
   * - RANGE and DIR sampled for the next period
     - 32
     - 33
     - 722
     - 723
   * - Reset switch closes, Cf returns to VCMI, and to VREFL in the falling order
     - 33.5
     - 34.5
     - 723.5
     - 724.5
   * - C3 switched to the next period's range, DIR lines to its direction
     - 34
     - 35
     - 724
     - 725
   * - Auto-zero periods only: A1 leaves VC
     - 34
     - 35
     - 724
     - 725
   * - Auto-zero periods only: A1 auto-zeroed on C1
     - 34.5 to 37.5
     - 35.5 to 37.5
     - 724.5 to 797.5
     - 725.5 to 797.5
   * - Auto-zero periods only: A1 drives VC again
     - 38
     - 38
     - 798
     - 798
   * - Next period starts
     - 40
     - 40
     - 800
     - 800

Ahead of a falling fast period the reset switch opens at edge 39.5 of the period before, shown as -0.5, while the slope current still flows into RAMP and A2 holds the ramp at its reset level. The charge that the switch and its lines release then settles before the ramp and the count window start at edge 0, instead of bending the first codes. That charge starts the ramp 1.5 to 3.5 mV above VREF_H (start_mv of the fast bench, ss_cold and ff_hot, extracted macro), by the same amount in every period.

Each column holds for a period whose own direction is the one named. A period keeps the direction and range that it started with through its hold and its reset, and the next period's are applied at the edge that switches C3. In the first rising period after a falling one or after a release, samp_top closes at edge 0 instead of 30.5 (or 720.5), so that Cf's bottom plate follows the ramp up from VREF_L. Closed first at the steering edge, the plate would meet the held ramp 1.3 V away and pull it down by the charge that it shares with C3, and the end point of the period after it would be tens of millivolts off.

The end point is the far-end ramp at the falling edge of CNT_EN. In the fast range CNT_EN falls half a clock after the steering edge, so that the column line has settled on the held ramp. In the slow range it rises half a clock after the ramp starts, to keep A2's start lag out of the codes, and falls at the steering edge itself, because half a clock of held ramp inside the window would bend the endpoint fit. CNT_EN follows its clock edge by the delay of the sequencer and the kit's output buffers.

RANGE passes through a two-flop synchroniser and may change at any time. It is sampled at edge 32 (fast) or 722 (slow) of a falling period and one clock later in a rising period, and the value taken there applies from the next period on. The period in which it is sampled runs to its end in the old range, and its reset auto-zeroes A1. A change that arrives after that edge waits one more period.

DIR is taken in the same way, through a synchroniser of its own and at the same edge as RANGE, so a change of both at once applies to the same period. It needs no preset and no auto-zero, because VC and the loop gain do not change with the direction. The DIR lines switch with C3's range at edge 34 or 35 (fast) and 724 or 725 (slow), and from that edge samp_top follows the new direction. Before a falling period Cf therefore returns to VREFL for the rest of the reset, and before a rising period it is left open.

RST_N clears the sequencer asynchronously, whether the clock runs or not. Every output takes its reset state at the instant RST_N falls: the reset switch is closed, C2 is shorted so that VC sits at VCMI (the preset), A1 is auto-zeroed, Cf is on VREFL and VCMI, C3 is the fast array, the DIR lines select the falling order and CNT_EN is low. That instant is the one exception to the half clock that separates a switch opening from a switch that must not overlap it closing. If RST_N falls during the charge transfer, xfer opens as samp_top, samp_bot, rst, az and preset close, and whenever A1 drives VC, drive opens as az and preset close.

The order cannot matter there. Take RST_N falling 10 ns after edge 32 of a fast period. For the skew of the level shifters, Cf can connect the held ramp to VREFL and vg1 to VCMI, and A1's output can reach vg1 through drive and the preset. Every capacitor that this can charge then has both plates driven: C3 and C2 are shorted, Cf sits between VREFL and VCMI, and C1 between VCMI and A1's input in unity gain. In a rising period the DIR lines return to the falling order at the same instant, so Cf's reference selection can join VREFH or the held ramp to VREFL for that skew, and each of those nodes is driven as well. The preset lasts at least two clocks after RST_N rises and the auto-zero four, so no charge from the overlap reaches period 1. The sequencer does not delay the closing switches by a clock edge instead, because they would then wait for the clock, and RST_N asserted with the clock stopped would give neither the preset nor the auto-zero.

The release passes two flops, so a pulse shorter than a clock resets the sequencer as a long one does, and the start below follows it. RANGE and DIR are both taken at the start, and a rising start enters its first reset at the count that a rising period's decision has, so that reset is one clock shorter. RST_N must stay low for at least 4 ns, the shortest pulse that the testbench applies. If the clock stops, every output holds its level. RST_N asserted while the clock is stopped still gives the reset state at once, and after RST_N rises that state holds until the clock runs again. Counted from the first rising clock edge after RST_N rises:

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Event
     - Fast, falling
     - Fast, rising
     - Slow, falling
     - Slow, rising
   * - RANGE and DIR sampled for the first period
     - 1
     - 1
     - 1
     - 1
   * - Preset ends, C3 switched to the range, DIR lines to the direction
     - 3
     - 3
     - 3
     - 3
   * - Auto-zero ends
     - 6.5
     - 5.5
     - 76.5
     - 75.5
   * - A1 drives VC
     - 7
     - 6
     - 77
     - 76
   * - Reset switch opens
     - 8.5
     - 8
     - 79
     - 78
   * - Period 1 starts
     - 9
     - 8
     - 79
     - 78
   * - CNT_EN rises for the first time
     - 9
     - 8
     - 79.5
     - 78.5

A1 stays in auto-zero from the assertion of RST_N through the first reset after its release. The counter's own auto-zero falls in the reset after period 2 and then in every 64th reset (after periods 66, 130 and so on). Both tables were read from the sequencer's RTL and checked against an Icarus run of its testbench with a 50 ns clock, in either range and direction, for RANGE and DIR changed alone and together, and just before and just after their sampling edge.

Each of the nine phases and the direction leaves the sequencer on two lines, the phase and its complement, for the two inputs of its level shifter. Both lines come from Q and Q_N of one flop, or, for rst, samp_top and xfer, which change on both clock edges, from the AND of two flops and the OR of their complements, so the two lines switch on the same clock edge. The flops and gates drive the pins with no buffer. The routed sequencer's static timing at the slow and fast Liberty, with its extracted parasitics and a 5 % derate, gives the skew of each complement against its phase and the slowest output edge, and ``make flow`` writes them into circuit/phase_timing.spice for the sequencer's bridges in the testbenches. The row sequencer_phase_timing fails when that record differs from the routed sequencer by more than 0.02 ns.

Electrical characteristics
--------------------------

The tables below are generated by ``make datasheet`` from the signoff build folders of one CI run, which it accepts only when both configurations ended in SIGNOFF PASS with every binding row measured. The sentence above the tables names those folders within the clone that ran, its commit and the verdict. Each row is a row of the sign-off configuration. A row marked as a project row is one that the design adds beyond the specification, and a stretch row gates nothing.

The Simulated column says what each figure comes from. A transistor figure comes from a testbench of the whole generator, in which the macro ramp_analog is simulated from its extracted layout with the fingers of each device merged and every parasitic capacitance kept, and the sequencer as RTL through d_cosim. The headroom and level_shifter rows come from block benches of A2, the slope source, the bias and one level shifter of each kind on their schematics. The macro's own row, core_charge, simulates ramp_analog alone from its extraction, driven at its 1.2 V phase pins. A model figure comes from the real-number model, with parameters from block runs at the same corner. The ramp noise is an estimate from .noise with the sampled kT/C terms added, because ngspice has no periodic noise analysis.

Since the rising ramp was added, the generator's configuration ends SIGNOFF OPEN with the rows of signoff/pending open, so ``make datasheet`` has not rewritten the tables below, and they still describe the falling ramp at the commit that they name, before the rising ramp. README's results give the figures of the last clean-clone CI run for both directions.

.. include:: characteristics.rst

Typical curves
--------------

Each plot is remade by ``make datasheet`` from the same CI run as the tables and takes the bench, corner and netlist in its title from the run folder.

.. figure:: fast_tt.png
   :width: 90%

   Fast range from power-up through three reference steps at typical, the last two ramps above and the end point error of every period below (fast bench, tt, extracted macro). The steps go from 2.300/1.000 V to 2.450/1.149 V after period 12, to 2.000/0.900 V after period 18 and back to 2.300/1.000 V after period 24.

.. figure:: powerup_slow_tt.png
   :width: 90%

   End point error of every period in the slow range from power-up at 2.300/1.000 V (slow_powerup bench, tt, extracted macro).

.. figure:: inl_fast_tt.png
   :width: 90%

   INL of the last fast ramp at 10 bits, endpoint fit over 2 to 98 % of the window (fast bench, tt, extracted macro).

.. figure:: inl_slow_tt.png
   :width: 90%

   INL of the last slow ramp at 12 bits, endpoint fit over the whole window (slow bench, tt, extracted macro).

.. figure:: drift_tt.png
   :width: 90%

   End point error of the real-number model over 1333 frames of the fast range while the references walk through 150 mV in steps of 3.49 mV, one at the start of each reset, with the references on the right axis (drift bench, tt, model). The drift bench runs 437 slow frames of the same walk as well.

Model parameters
----------------

The real-number model runs with the sequencer's RTL in Icarus and is described, with the block runs that give it its parameters, in the Real-number model note. The model bench makes those block runs at each corner through the same netlists as the transistor benches, so C3, Cf and C2 come from the extracted macro. The table lists what they gave.

The loop gain is given in two ways. The tangent at the converged point of each span, (Cf/C2) gm t_ramp / C3, comes from the slope of the current table there. The benches measure g from a step that moves the span by 200 mV instead. Because gm falls with the slope current, such a step measures the secant between the two spans, which lies between their tangents (Real-number model, Loop gain). The last two rows give that secant as the model bench measures it, and these are the figures to compare with the loop gain rows of the electrical characteristics.

.. include:: model_parameters.rst

Drawn macro
-----------

ramp_analog holds every analog device and is drawn by klayout.db scripts with the kit's PCells, one a block and one that places the blocks and routes between them. The level shifters form a column on the left edge, which faces the sequencer, with steer's placed higher, beside the steering row, and those of rst, samp_top, xfer and slow beside the ramp's switch rows, so that their lines stay short. Each 3.3 V phase line runs beside its complement, with vssa between pairs, to its switches, and so does the other node of steer's latch, which drives the mirror's NMOS steering pair with steer. The transistor rows rise from A1 through the loop's switches, the slope source with VCMI's replica and the mirror's pair and resistors in its row, and the bias, to the ramp's switches and A2. The capacitor units form two common-centroid arrays inside a ring of dummy units, Cf, C2 and C1 in the lower rows beside A1 and C3 in the upper rows with a row of dummies between. The trunks of vg1, a1n, VC and Cf's top plate lie nearest the arrays and below every bus of C3, so no RAMP, cs or phase wire crosses them. A1's and A2's pairs, mirrors and loads are split into halves placed A-B-B-A or around their reference, with dummies at the ends, the bias's NMOS units are in common centroid over three rows, and every switch sits between its dummies. Every transistor's active lies within 20 um of a tie of its well: A2's NMOS input pair has a second substrate tap above its gate tracks, and the mirror's upright pair a substrate tie at each end of its group. The cell is 654.0 by 663.7 um.

.. list-table::
   :header-rows: 1
   :widths: 50 12 12 26

   * - Pins
     - Edge
     - Layer
     - Use
   * - rst_l, steer_l, samp_top_l, samp_bot_l, xfer_l, az_l, drive_l, preset_l, slow_l, dir_l and their complements (_lb)
     - left
     - Metal2
     - from the sequencer's flops, 1.2 V
   * - VDDA, VSSA, IBIAS, VREFH, VREFL
     - bottom
     - Metal3
     - supply, bias and references
   * - a1amp, a1out
     - bottom
     - Metal3
     - joined by a strap at the edge
   * - vg2, a2g
     - top
     - Metal3
     - joined by a strap at the edge
   * - vc, vg1, a1n, vcmi
     - bottom
     - Metal3
     - test points, left open
   * - RAMP
     - right
     - Metal4
     - to the column line

a2g (A2's inverting gate) and a1amp (A1's output) are separate pins so that the loop benches can break each loop there. core.spice joins them to vg2 and a1out, and a chip does the same with a strap across the 4.9 um between each pair's pins. ``make layout`` writes the macro's LEF to build/layout/ramp_analog.lef, with every metal of the cell under an obstruction and MUSTJOIN on a2g and a1amp.

.. figure:: ramp_analog.png
   :width: 90%

   The drawn macro, ramp_analog.

Open items and limitations
--------------------------

signoff/pending is the list of what is not met or not built yet, and CI prints it after every run. It holds three rows of the rising ramp and CI's run time. The rising slow range's loop gain after a reference step is measured on transistors at no corner, because the slow bench's rising periods follow a direction change and hold no step, and the model's rising row covers it at every corner instead. The rising slow ramp's noise estimate misses its stretch limit of 0.15 mV at ff_hot after three recorded attempts, and the model's rising end points differ from the transistors' by 4.0 mV after a rising step against 3 mV (Design failures). The last clean-clone CI run took 214.9 summed minutes against 200, and two runs before it on the same machine 195.6 and 233.2 minutes for the same simulations. Every other row of the specification and of the project is built and met, and the run time of the last CI run is given in README's results.

A direction change needs no preset, but its first periods are not settled. The first rising ramp after a falling one ends 43 to 59 mV below VREF_H and the second 39 to 70 mV above it. The third ends within 3.4 mV at tt and ff_hot but 9.0 mV above VREF_H at ss_cold, so the rising periods settle from the fourth there. The first falling ramp after a rising one ends 6 to 15 mV above VREF_L and the second within 4.1 mV (fast bench, which turns round twice, tt, ss_cold and ff_hot, extracted macro). In the first rising period Cf's bottom plate follows the ramp up from VREF_L, so that the hold meets no 1.3 V step, and its displacement current moves VCMI and, through A1, VC. The direction_fast row judges the recovery after each turn. The fast bench's rising end point row judges the last three periods of each rising segment, so the third and fourth rising periods after a turn are judged only at tt, in the sequence and mismatch benches. The slow bench's rising row judges both of its rising periods, the first after the turn included.

The rising ramp added switches to the end point budget. The reset switch's NMOS half opens on vg2 and RAMP without dummies of its own, at the start of every rising or slow ramp and half a clock before a falling fast one, so its charge shifts the ramp's start by the same amount in every period, and the loop removes it with the rest of the start's offset. The slow-range switch's NMOS half, like its PMOS, switches only with RANGE inside a reset, while C3 is shorted. The mirror's NMOS steering pair switches 0.87 uA like the slope source's own pair, and its gates come from the two nodes of the steering shifter's latch, so it breaks before it makes. Cf's reference selection, the slope source's direction switches and the mirror's output switch change only with DIR, inside a reset. No run measures these terms one by one, and the rising end point rows hold them together.

With the macro drawn whole, no RAMP, cs or phase wire crosses the summing nets, and the slow-range INL is at most 0.08 LSB (the slow bench's falling and rising ramps at every corner, and the two slow periods of the sequence bench at tt, ss_cold and ff_hot, extracted macro). The range change's auto-zero and the charges that differ between the ranges still make the first period after a range change end further from VREF_L than settled periods. The first fast period after the slow range ends 2.80 mV above VREF_L, where the later fast periods end within 1.17 mV (sequence, tt, extracted macro). The function_tt row judges those periods in the sequence bench at tt. At ss_cold and ff_hot the same period ends 1.96 and 4.76 mV above VREF_L (the sequence bench run at those corners, extracted macro), where no row judges it. The headroom and level_shifter rows come from block benches on schematics, and the crossing record of doc/crossings.rst was made before the macro was drawn.

The macro brings out a2g and a1amp beside vg2 and a1out so that its loops can be broken in the loop benches. A chip must join each pair with a strap at the macro's edge, which the LEF states with MUSTJOIN on a2g and a1amp. vc, vg1, a1n and vcmi are test points that a chip leaves open.

Two cases are not characterised. With VREFH and VREFL swapped, A1 is driven toward VDDA and VC winds up, so the loop needs several periods once the references return. A clock stopped in the middle of a ramp leaves the ramp running until the clock returns. No bench of the project runs either case, and no row covers them. RST_N asserted in the middle of a ramp is covered by the sequencer's testbench, which runs the model.
