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

Each switch is five parallel fingers of 0.42 um by 0.55 um, 2.1 um wide in all. The fingers
share their inner source and drain strips, and each inner strip counts half to each of its two
fingers in ``as``, ``ad``, ``ps`` and ``pd``. The two outer strips are sources, so the drain on the
bottom plate is the smaller electrode. Each p-well junction to the deep n-well is given as sidewall
only, as in ``bias_tree.spice``, because the kit's area form of the pw2dn card does not converge at
these currents. The well is taken as the diffusion plus 1 um on each side and 1.21 um at each end.

In range B the gate and body of each switch sit at vdd while its source and drain sit at ground, so
both junctions are forward biased by the full supply. The kit's lvt card has jss = 2.75e-3 A/m2 and
jsws = 6e-10 A/m with no gate-edge term, so the junction current follows the diffusion area and the
diffusion perimeter away from the gate, and not the channel width. At 0.55 V and 70 C this is about
345 nA/um2 and 88 nA/um. Narrow fingers with shared strips carry the least diffusion per unit of
channel width.

The width follows from the on-resistance at slow, where the limit is 40 kohm. The kit's bins make
the on-resistance per width depend on the finger's own width and length, as the table shows (gate
and body at vdd, drain at ground, 1 kHz, scratch sweep of one device). The narrowest finger at
0.5 um to 0.55 um is the best, and its length is kept off the 0.5 um bin edge. Five fingers give
34.3 kohm at slow, four fingers of 0.45 um by 0.5 um gave 42.1 kohm.

+------------------+-----------------------------------------------+
| finger W x L, um | on-resistance times width at slow, kohm um    |
+==================+===============================================+
| 1 x 0.15         | 945                                           |
+------------------+-----------------------------------------------+
| 1 x 0.8          | 106                                           |
+------------------+-----------------------------------------------+
| 2.5 x 0.8        | 84.1                                          |
+------------------+-----------------------------------------------+
| 0.42 x 0.8       | 81.7                                          |
+------------------+-----------------------------------------------+
| 0.42 x 0.5       | 70.8                                          |
+------------------+-----------------------------------------------+
| 0.42 x 0.55      | 71.5                                          |
+------------------+-----------------------------------------------+
| 0.42 x 0.35      | 86.7                                          |
+------------------+-----------------------------------------------+

The output inverter's pull-up (12 um by 1 um) holds ``sw`` within 9 mV of vdd at fast while it
feeds 1.03 uA of switch junction current. Its 1 um length keeps its leakage in range A at a few
nA at fast. The pull-down is 2 um by 0.8 um, because the halo raises the threshold of a minimum-length lvt
device at slow. The first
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
| off-state added capacitance, fF             | 295 (0.93%)  | 333 (0.93%)  | 260 (0.92%)  |
+---------------------------------------------+--------------+--------------+--------------+
| of which the switch itself, fF              | 2.0          | 1.7          | 3.3          |
+---------------------------------------------+--------------+--------------+--------------+
| Ron, kohm                                   | 9.6          | 34.3         | 5.1          |
+---------------------------------------------+--------------+--------------+--------------+
| sw in range A, mV                           | 0.00         | 0.00         | 0.08         |
+---------------------------------------------+--------------+--------------+--------------+
| sw in range B, below vdd, mV                | 0.73         | 0.33         | 8.90         |
+---------------------------------------------+--------------+--------------+--------------+
| supply current in range A, nA               | 0.03         | 0.00         | 4.5          |
+---------------------------------------------+--------------+--------------+--------------+
| supply current in range B, nA               | 20.7         | 0.46         | 1031         |
+---------------------------------------------+--------------+--------------+--------------+
| vdd ramp, rng low: peak of sw, mV           | 7.2          | 8.9          | 15.8         |
+---------------------------------------------+--------------+--------------+--------------+
| vdd ramp, rng high: peak of rngb, mV        | 11.1         | 12.3         | 9.5          |
+---------------------------------------------+--------------+--------------+--------------+
| vdd ramp, rng high: sw within 20 mV of vdd  | 9.7          | 22.1         | 9.9          |
| at, us                                      |              |              |              |
+---------------------------------------------+--------------+--------------+--------------+
| range change A to B / B to A, sw within     | 0.3 / 1.5    | 13.2 / 11.7  | 0.1 / 0.6    |
| 20 mV of its rail after the rng edge, us    |              |              |              |
+---------------------------------------------+--------------+--------------+--------------+

The last three rows were taken with the first switch (one 2.5 um by 0.8 um finger) and were not
run again. With one ramp of 10 us applied to both switches in a scratch run, the five-finger
switch comes within 20 mV of vdd no more than 0.07 us after the first one at every corner.

The capacitance is the same at 1 kHz and 2.5 kHz to within 0.01 pF. With ``rng`` low the ramp
leaves ``rngb`` at vdd and ``sw`` at 0, and with ``rng`` high ``rngb`` stays near 0 while
``sw`` follows vdd, so the bank never powers up in the other range. The range B current at fast
is almost all forward junction current of the two switches.

Range switch junction current
-----------------------------

The first switch was one finger of 2.5 um by 0.8 um with ``as = ad = 0.725`` and
``ps = pd = 5.58``. In range B at fast its forward junctions drew 1.45 uA, three times the rest of
the channel. The five-finger switch keeps the on-resistance at slow and draws 29% less. The gate
droop falls with the current, which returns part of the saving to the junctions.

+---------------------------------------------+-------------------------+-------------------------+
| figure                                      | one finger 2.5 x 0.8 um | five fingers 0.42 x 0.55|
+=============================================+=========================+=========================+
| Ron at slow, kohm                           | 34.0                    | 34.3                    |
+---------------------------------------------+-------------------------+-------------------------+
| Ron at slow, 10 mismatch samples, kohm      | 31.4 to 40.4            | 32.1 to 38.4            |
+---------------------------------------------+-------------------------+-------------------------+
| bank supply current in range B, tt / slow / | 32.3 / 0.71 / 1453      | 20.7 / 0.46 / 1031      |
| fast, nA                                    |                         |                         |
+---------------------------------------------+-------------------------+-------------------------+
| sw below vdd in range B at fast, mV         | 12.7                    | 8.9                     |
+---------------------------------------------+-------------------------+-------------------------+
| off-state added capacitance at tt, fF       | 296                     | 295                     |
+---------------------------------------------+-------------------------+-------------------------+
| channel power, range A / B at tt, uW        | 0.248 / 0.264           | 0.248 / 0.258           |
+---------------------------------------------+-------------------------+-------------------------+
| channel power, range A / B at slow, uW      | 0.212 / 0.213           | 0.212 / 0.213           |
+---------------------------------------------+-------------------------+-------------------------+
| channel power, range A / B at fast, uW      | 0.286 / 1.083           | 0.286 / 0.851           |
+---------------------------------------------+-------------------------+-------------------------+
| startup and range_step gate_b_mv at fast    | 12.7                    | 8.9                     |
+---------------------------------------------+-------------------------+-------------------------+

The on-resistance, bank current, gate droop and capacitance come from the scratch runs described
under Results. The power figures come from
``signoff sim signoff/pocalis.toml power --corner tt,slow,fast --samples 0`` before and after the
change, and the gate figures from
``signoff sim signoff/pocalis.toml startup range_step --corner tt,slow,fast --samples 0``. The other
gate rows stay under 0.1 mV.

A switch of four fingers of 0.45 um would draw less but reads 42.1 kohm at slow. The rest of the
range B current at fast could only be removed by a lower forward bias of the junctions, and the
specified switch has its body on the gate, which the driver holds at the full supply.
