Ramp noise
==========

The ramp noise is an estimate, because ngspice has no periodic noise analysis. The noise bench holds the slow range in its integrating configuration with A1 in drive and runs .noise at the far end of the column line. The spectrum is weighted by 4 sin²(π f T) with T = 36 us, which gives the variance of the ramp end against its start. The kT/C of the C3 reset and the kT/C of the Cf sample through the loop factor g/(2 - g) are added to it as variances. The specification's stretch limit is 0.15 mV rms.

The contributor lists and the resizing come from the schematic netlists. The last two sections name their netlists.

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

The slope source, A2, the switches and the capacitor arrays are unchanged. VCMI moves from 2.389 V to 2.397 V and its impedance at 1 MHz from 1.21 kOhm to 1.23 kOhm, because the longer mirror carries 160 uA instead of 167 uA (bias bench of bench/crossings.toml, tt, schematic).

Bench DC paths
--------------

rdc_vc and rdc_vg1, 1 GOhm each, and the 10 MOhm across C3 exist only to give the noise bench an operating point in its integrating configuration. The circuit has no such paths, since vc and vg1 hold sampled charge, so their thermal noise is an artefact of the bench. They are now silent (ngspice's noisy=0), which took the estimate at tt from 0.150 to 0.128 mV (noise bench, tt, first drawing of the core extracted, before A2's bias was doubled).

Results
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - ramp_noise_mv, first circuit
     - ramp_noise_mv now
   * - tt
     - 0.1873
     - 0.1284
   * - ss_cold
     - 0.1706
     - 0.1177
   * - ff_hot
     - 0.2093
     - 0.1434

The limit of 0.15 mV is met at the three corners.

The first circuit's figures come from the noise bench on its schematic. The present ones come from the CI run on a clean clone that the README's results name, with every analog device simulated from the macro's extraction, A2 at twice its first bias current, A1's 3 pF Miller capacitor and the bench's DC paths silent.
