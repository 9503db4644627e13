Design review
=============

The plan of the generator was reviewed before any circuit was drawn, and reviewed again later by reading the plan against the specification. Each fault below was worked as a concrete case by hand; none came from a simulation. The table gives the case, its severity, the fix that was taken, and the bench or test that covers it. Rows R1 to R10 come from the first review and S1 to S4 from the second.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a slope source of K near 30, every femtocoulomb left on VC or vg1 moves the end point by about 2 mV, and a switch opening on VC in every period leaves about 5 mV.
     - serious
     - The slope source is degenerated (K near 7 at 1.3 V span). A1 drives VC through every phase and auto-zeroes only at power-up, after a range change and in every 64th reset. Every switch on vg1, VC and Cf has half-size dummies.
     - endpoint_fast, endpoint_slow, endpoint_mismatch, each with an auto-zero inside the judged periods (S1)
   * - R2
     - A fast reset of 200 ns had no room for the two non-overlap gaps, the auto-zero and the settling of VC.
     - serious
     - Fast period of 40 clocks (ramp 30, hold 3, reset 7). The auto-zero lasts three clocks and VC has two clocks to settle after it.
     - endpoint_fast at every corner
   * - R3
     - An offset sample renewed in every period carried kT/C and A1's noise straight to the end point, and the noise estimate had no operating point.
     - serious on silicon, stretch row
     - The offset is sampled only in auto-zero resets, so the loop removes it like any slow error. The noise bench runs .noise at an operating point that exists and adds each sampled term through sqrt(g/(2-g)).
     - noise bench (ramp_noise, an estimate)
   * - R4
     - A unit-size VCMI replica with decoupling (54 kOhm, 300 to 420 ns) took Cf's return charge in every reset and made the fast loop second order, so the 2.000/0.900 V step rang past 7 periods.
     - serious
     - The replica carries 184 times the slope current with no decoupling capacitor, about 1.2 kOhm.
     - loop_gain_fast and recovery_fast at every corner, a1_loop in auto-zero
   * - R5
     - At the last count the far end of the fast ramp sits about 8 mV above the held ramp that Cf samples.
     - serious
     - The end point is read at the far end at the falling edge of CNT_EN, which falls half a clock after the steering edge, when the line has settled on the held ramp.
     - every endpoint row
   * - R6
     - A reference step in the middle of a ramp reaches the end point through paths that the per-period model leaves out.
     - serious
     - Every bench steps its references at the start of a reset.
     - model_agreement (pending)
   * - R7
     - One slow-range step bench of 1.04 ms would have taken 18 to 30 minutes.
     - serious for CI
     - Slow benches converge in the fast range and then change range. Slow power-up and slow steps are separate runs.
     - CI run time printed by the CI script
   * - R8
     - A2's start lag and the line delay cost about 1 LSB of slow-range INL when the fit is anchored at the first instant of the ramp.
     - moderate
     - In the slow range CNT_EN rises one clock after the reset opens, and the fit uses the count window only.
     - inl_slow, and a measurement test with a known start lag
   * - R9
     - The step to 2.450/1.149 V moves the span by 1 mV, so a loop gain taken from it means nothing.
     - moderate
     - loop_gain is printed only for steps that move the span by at least 100 mV, with the settled end point subtracted.
     - loop_gain_fast, and a measurement test of known g
   * - R10
     - At the narrowest span the ports allowed, g fell to about 0.5 at the fast corner.
     - moderate
     - The span at the ports is 1.0 to 1.45 V and g is set to 1.0 at typical.
     - crossing runs outside CI (pending)
   * - S1
     - No judged run saw an auto-zero of a converged loop, although the charge of the drive switch reaches the next end point times K.
     - serious
     - The auto-zero counter is preset at reset so that an auto-zero falls in the reset before period 13, and periods 13 to 15 count in endpoint_fast and endpoint_mismatch.
     - endpoint_fast, endpoint_mismatch
   * - S2
     - With CNT_EN one clock late in the fast range, about 33 mV at the dark end is lost to the counters, and no row saw it.
     - moderate
     - In the fast range CNT_EN rises when the reset opens. Every transient bench prints start_mv, the far-end ramp's distance from VREF_H at the rising edge of CNT_EN, held to 6 mV by a row of the project's own.
     - start_fast, start_slow
   * - S3
     - End point and INL rows could pass on the schematic although the specification asks for extracted transistors.
     - serious
     - The rows stay pending until the core is drawn and its extracted netlist is simulated by fast, slow and mismatch.
     - pending list
   * - S4
     - A VCMI of about 7.5 kOhm adds a pole near 5 MHz to A1's auto-zero loop through C1.
     - serious
     - The replica was scaled to about 1.2 kOhm, and a1_loop runs the auto-zero configuration with the real replica, C1 and Cf.
     - pm_a1
