Ramp noise
==========

The ramp noise is an estimate, because ngspice has no periodic noise analysis. The noise bench holds the slow range in its integrating configuration with A1 in drive and runs .noise at the far end of the column line. The spectrum is weighted by 4 sin²(π f T) with T = 36 us, which gives the variance of the ramp end against its start. The kT/C of the C3 reset and the kT/C of the Cf sample through the loop factor g/(2 - g) are added to it as variances. The specification's stretch limit is 0.15 mV rms.

Every figure in this section comes from the schematic netlists, and each names its bench and corner.

Contributors
------------

The contributions were read from a copy of the noise bench whose noise line carries a points-per-summary argument, so that ngspice keeps one output spectrum for every device. Each spectrum was weighted exactly as the bench's own measurement weights the total. The variances of all devices add up to the continuous term within 0.01 uV.

The five largest before the change (noise bench, tt, schematic, continuous term 181.2 uV):

.. list-table::
   :header-rows: 1

   * - Device
     - Where
     - uV rms
     - Share of the variance
   * - xbias.xmref
     - bias, reference diode
     - 105.3
     - 33.8 %
   * - xslope.xms
     - slope source, PMOS
     - 64.5
     - 12.7 %
   * - rdc_vc
     - noise bench, 1 GOhm from vc to a1n
     - 62.0
     - 11.7 %
   * - rdc_vg1
     - noise bench, 1 GOhm from vg1 to a1n
     - 47.4
     - 6.8 %
   * - xline.r5
     - column line, last 100 Ohm section
     - 34.8
     - 3.7 %

The five largest after the change (noise bench, tt, schematic, continuous term 141.7 uV) are xslope.xms 63.5 uV, rdc_vc 61.1 uV, rdc_vg1 46.7 uV, xline.r5 34.8 uV and the 1 kOhm VREFH source resistor of the bench 32.3 uV.

Every rppd resistor appears with thermal noise: the slope source's degeneration 29.6 uV, the replica's resistor 3.0 uV, and the cascode bias resistor and A1's nulling resistor under 0.1 uV each. A single 97.6 kOhm rppd alone gave 40.23 nV/√Hz at typical, which is √(4kTR).

By block, at tt:

.. list-table::
   :header-rows: 1

   * - Block
     - Budget, uV
     - Before, uV
     - After, uV
   * - Slope source and degeneration
     - 75
     - 71.2
     - 70.0
   * - A2
     - 40
     - 63.8
     - 63.8
   * - A1 in drive
     - 15
     - 39.1
     - 27.8
   * - Bias and VCMI replica
     - none
     - 110.3
     - 23.1
   * - DC paths of the bench (rdc_vc, rdc_vg1, rdc)
     - none
     - 78.4
     - 77.2
   * - Column line and VREFH source resistor
     - none
     - 56.9
     - 56.7
   * - Slow range switch
     - none
     - 24.7
     - 24.5

The budgets are those of the architecture (orrery-slope architecture, Budgets).

Bias
----

The bias was far above any share because of the 1/f noise of the reference diode, a 4/2 um NMOS. xmn_rep copies the reference current 16 times into the VCMI replica, the replica turns its relative current noise into a gate voltage, and A1 in drive copies VCMI onto VC, the gate of the slope source. The slope current therefore carries the relative 1/f noise of the reference current, and the ramp integrates it. The reference diode and every NMOS on its gate were made long and strongly inverted, at the same mirror ratios.

A1's load and input pair were enlarged for their 1/f noise. A1 multiplies its own input noise and VCMI's by its noise gain, 1 plus the capacitance at a1n over the series C1 and C2, so a wider input pair also raises the VCMI term. The pair was widened by half, which keeps A1's phase margin above 63 degrees. The longer load leaves a 0.6 mV systematic offset against xdrv (tt), which the auto-zero removes.

.. list-table::
   :header-rows: 1

   * - File
     - Device
     - Before
     - After
   * - circuit/bias.spice
     - xmref, xmn1, xmn_cas
     - 4/2 um
     - 10/20 um
   * - circuit/bias.spice
     - xmn_rep
     - 64/2 um, 16 fingers
     - 160/20 um, 16 fingers
   * - circuit/a1.spice
     - xl1, xl2
     - 50/1 um, 2 fingers
     - 50/2 um, 2 fingers
   * - circuit/a1.spice
     - xin1, xin2
     - 104/2 um, 4 fingers
     - 156/2 um, 6 fingers

The slope source, A2, the switches and the capacitor arrays are unchanged. VCMI moves from 2.389 V to 2.397 V and its impedance at 1 MHz from 1.21 kOhm to 1.23 kOhm, because the longer mirror carries 160 uA instead of 167 uA (bench/blocks/bias.sp at typical).

Results
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - ramp_noise_mv before
     - ramp_noise_mv after
     - Continuous term after, uV
   * - tt
     - 0.1873
     - 0.1494
     - 141.7
   * - ss_cold
     - 0.1706
     - 0.1348
     - 127.0
   * - ff_hot
     - 0.2093
     - 0.1698
     - 162.1

The limit is met at tt and ss_cold and missed at ff_hot.

The rows that the change can move, after it (schematic):

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - Phase margin, A1 (55 deg)
     - 65.3
     - 63.6
     - 66.0
     - a1_loop
   * - Phase margin, A2 (50 deg)
     - 79.1
     - 79.6
     - 78.3
     - a2_loop
   * - End point error, fast (6 mV)
     - 1.27
     -
     -
     - fast
   * - Loop gain g, fast (0.5 to 1.5)
     - 0.991
     -
     -
     - fast
   * - INL, fast (1.0 LSB)
     - 0.39
     -
     -
     - fast
   * - Supply current (1.8 mA)
     - 1.02
     -
     -
     - fast
   * - Ramp below VREF_H at count start, fast (6 mV)
     - 0.46
     -
     -
     - fast

Before the change A1's margin was 72.7, 71.2 and 76.6 degrees at the three corners (a1_loop, schematic), and the fast bench at tt gave 1.28 mV, 0.993, 0.37 LSB, 1.06 mA and 0.44 mV for the same five rows. The supply current falls because the longer mirrors carry closer to their nominal currents. The fast bench was run at tt only.

Open at ff_hot
--------------

At ff_hot the five largest contributors after the change are rdc_vc 75.7 uV, xslope.xms 73.3 uV, rdc_vg1 57.8 uV, xline.r5 37.2 uV and the VREFH source resistor 33.8 uV (noise bench, ff_hot, schematic). Outside the drawn core only A1 (32 uV) and the bias (26 uV) remain, so no change there can close the 0.02 mV.

rdc_vc and rdc_vg1 are the bench's DC paths for vc and vg1. The circuit has no such resistors, since both nodes only hold sampled charge, whose kT/C is already counted in the Cf term. Their thermal current is integrated on C1 and C2 and reaches the ramp through K. In a copy of the bench with those two resistors noiseless (not the sign-off bench), the estimate is 0.128, 0.119 and 0.141 mV at tt, ss_cold and ff_hot.

Within the circuit, the remaining levers are in the drawn core. The first is the 1/f noise of xms (4/2.5 um), which a larger device at the same W/L would reduce, with the loop gain checked again. The second is the thermal noise of A2's top current sources (xtop1, xtop2, 31 uV each at tt), which keeps A2 at 64 uV against its 40 uV share. Both are needed. At ff_hot the other terms leave 81 uV to the slope source, A2, A1 and the bias together, and the slope source alone is 80 uV.
