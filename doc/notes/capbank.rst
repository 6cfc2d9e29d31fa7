Capacitor bank
==============

Design
------

C1 (``p`` to ``vss``) and C2 (``q`` to ``vss``) are each twenty cap_mim_m3_1 units of
28.05 um by 28.05 um, 1.5905 pF each by the kit card at tt, so each capacitor is 31.81 pF. The
signal sits on the top plate (``c0``, metal4 over the MIM layer) and the bottom plate (``c1``,
metal3) goes to ``vss``. C1b and C2b are the same twenty units on ``p`` and ``q`` with their
bottom plates on ``bot1`` and ``bot2``. In range B a DTMOS nfet_01v8_lvt switch ties each of
those nets to ``vss``. The kit's MIM generator allows at most 30 um by 30 um, so 31.8 pF needs
at least eighteen units, and equal units let the layout interleave the four capacitors.

+--------+-----------------------------------------------------------+
| port   | function                                                  |
+========+===========================================================+
| vdd    | supply of the driver, deep n-well of the switches         |
+--------+-----------------------------------------------------------+
| vss    | ground, bottom plates of C1 and C2, switch sources        |
+--------+-----------------------------------------------------------+
| p, q   | top plates of C1, C1b and C2, C2b                         |
+--------+-----------------------------------------------------------+
| rng    | static range input at the logic level, high is range B    |
+--------+-----------------------------------------------------------+

The range driver is two inverters on ``vdd``, so ``rng`` drives the first inverter, whose output
``rngb`` drives the second, whose output ``sw`` is the gate and body of both switches. A high
``rng`` turns the switches on. Both inverters use lvt devices, because a plain pfet_01v8 is off
at 0.45 V. The first inverter's gates see up to 1.98 V from the logic supply, within the 1.8 V
oxide rating.

Sizing
------

The switches are 2.5 um wide and 0.8 um long. At slow a minimum-length lvt device has a
threshold raised by its halo, so a 1 um wide switch with its gate at vdd has 0.94 Mohm at
0.15 um but 0.11 Mohm at 0.8 um. The width then follows from the 40 kohm limit at slow. The forward gate-to-body junction of a DTMOS switch conducts into its source and drain,
so a wider switch costs supply current at tt and much more at fast. Each p-well junction to the
deep n-well is given as sidewall only, as in ``bias_tree.spice``, because the kit's area form
of the pw2dn card does not converge at these currents.

The output inverter's pull-up (12 um by 1 um) holds ``sw`` within 13 mV of vdd at fast while it
feeds 1.45 uA of switch junction current. Its 1 um length keeps its leakage in range A at a few
nA at fast. The pull-down is 2 um by 0.8 um for the same halo reason as the switches. The first
inverter uses 1 um lengths. With 0.15 um and 0.35 um devices in the driver the range A current
at fast was 177 nA.

During a 10 us vdd ramp with ``rng`` low, about 50 fF from the switch wells and the pull-up drain
couple vdd onto ``sw``, and below about 0.3 V of supply the pull-down cannot hold it. Without a
load, ``sw`` rose to 0.25 V at slow during the ramp. A 1.37 pF MIM from ``sw`` to ``vss`` keeps it
under 16 mV at every corner.

Estimated wire loads are 20 fF on ``p`` and ``q`` and 9 fF on ``sw``. The bottom plates of C1b
and C2b carry an estimated 0.29 pF each for metal3 to substrate, which the kit's MIM card omits.

Results
-------

The figures come from scratch runs, which are not committed. Each run held ``p`` and ``q`` at
vdd/2 from voltage sources, took C as Im(Y)/w from an AC run at 1 kHz and 2.5 kHz, and drove
``rng`` to 0 or vdig through 1 kohm with 1 us edges. The off-state added capacitance is the
range A value at ``p`` less the bare C1 units and the wire load. Ron is the real part of the
impedance of the C1b branch in range B, with ``sw`` at its actual level. The supply current is
the mean over 200 us of a transient.

+---------------------------------------------+--------------+--------------+--------------+
| figure                                      | tt           | slow         | fast         |
+=============================================+==============+==============+==============+
| C1 units alone, pF                          | 31.81        | 35.71        | 28.12        |
+---------------------------------------------+--------------+--------------+--------------+
| C1 and C2 at p and q, range A, pF           | 32.13        | 36.07        | 28.40        |
+---------------------------------------------+--------------+--------------+--------------+
| C1+C1b and C2+C2b, range B, pF              | 63.64        | 71.43        | 56.26        |
+---------------------------------------------+--------------+--------------+--------------+
| off-state added capacitance, fF             | 297 (0.93%)  | 334 (0.94%)  | 261 (0.93%)  |
+---------------------------------------------+--------------+--------------+--------------+
| of which the switch itself, fF              | 3.7          | 3.1          | 4.8          |
+---------------------------------------------+--------------+--------------+--------------+
| Ron, kohm                                   | 11.0         | 33.9         | 6.6          |
+---------------------------------------------+--------------+--------------+--------------+
| sw in range A, mV                           | 0.00         | 0.00         | 0.08         |
+---------------------------------------------+--------------+--------------+--------------+
| sw in range B, below vdd, mV                | 1.14         | 0.51         | 12.66        |
+---------------------------------------------+--------------+--------------+--------------+
| supply current in range A, nA               | 0.03         | 0.00         | 4.5          |
+---------------------------------------------+--------------+--------------+--------------+
| supply current in range B, nA               | 32           | 0.7          | 1453         |
+---------------------------------------------+--------------+--------------+--------------+
| vdd ramp, rng low: peak of sw, mV           | 7.1          | 8.7          | 15.7         |
+---------------------------------------------+--------------+--------------+--------------+
| vdd ramp, rng high: peak of rngb, mV        | 11.1         | 12.3         | 9.5          |
+---------------------------------------------+--------------+--------------+--------------+
| vdd ramp, rng high: sw within 20 mV of vdd  | 9.7          | 22.1         | 9.9          |
| at, us                                      |              |              |              |
+---------------------------------------------+--------------+--------------+--------------+
| range change A to B / B to A, sw within     | 0.3 / 1.5    | 13.2 / 11.7  | 0.1 / 0.6    |
| 20 mV of its rail after the rng edge, us    |              |              |              |
+---------------------------------------------+--------------+--------------+--------------+

The capacitance is the same at 1 kHz and 2.5 kHz to within 0.01 pF. With ``rng`` low the ramp
leaves ``rngb`` at vdd and ``sw`` at 0, and with ``rng`` high ``rngb`` stays near 0 while
``sw`` follows vdd, so the bank never powers up in the other range. The range B current at fast
is almost all forward junction current of the two switches.
