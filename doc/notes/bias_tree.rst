Bias tree
=========

Design
------

The tree sinks the 50 nA reference at ``iref`` and delivers four gate voltages to the unit
current sinks and sources in the conveyors' bias legs. It outputs voltages only, so the units of
both conveyors, and later of four channels, cost no current in the tree.

The reference leg is a wide-swing cascode. The pin ``iref`` is the cascode drain, and the main
device's gate ``vbn`` is tied to it through a short res_xhigh_po link that carries no DC current.
A second leg, made of a copy of the NMOS unit sink and a cascoded PMOS diode, sets ``vbp``. The
cascode gates come from two generator legs. ``vbpc`` is the drain of a stack of seven short PMOS
segments fed by an NMOS sink on ``vbn``, and ``vbnc`` is a narrow, long NMOS diode fed by a mirror
of that stack. Every current in the tree therefore follows from ``iref`` along one direction
(``vbn`` to ``vbpc`` to ``vbnc`` to ``vbp``), and no loop can rest at zero current.

+----------+-------------------+-------+---------+-----------------------------------------+
| device   | type              | W, um | L, um   | body                                    |
+==========+===================+=======+=========+=========================================+
| N main   | nfet_01v8_lvt     | 20    | 1       | vss                                     |
+----------+-------------------+-------+---------+-----------------------------------------+
| N cascode| nfet_01v8_lvt     | 10    | 0.5     | gate (DTMOS, own p-well in deep n-well) |
+----------+-------------------+-------+---------+-----------------------------------------+
| P main   | pfet_01v8_lvt     | 16    | 2       | gate (DTMOS, own n-well)                |
+----------+-------------------+-------+---------+-----------------------------------------+
| P cascode| pfet_01v8_lvt     | 16    | 0.5     | gate (DTMOS, own n-well)                |
+----------+-------------------+-------+---------+-----------------------------------------+

The exact instance lines are in the comment block at the top of ``cells/bias_tree.spice``.

Sizing
------

Headroom at slow (ss, 0.45 V, 0 C) sets every size. A plain pfet_01v8_lvt needs more than
0.45 V of gate drive for 50 nA at slow, so both PMOS devices are DTMOS. The PMOS main device
needs 0.36 V at slow and 0.12 V at fast, a spread of 0.24 V. Its size balances the two ends,
because ``vbp`` at slow (0.09 V) is the headroom of the NMOS sink in the PMOS leg, while the
gate drive at fast is the headroom of the PMOS leg's own cascode.

The NMOS cascode is DTMOS because its gate, at 0.1 V above its source, must stay below
vdd less the generator's drop at slow, which a bulk-tied device does not reach. The NMOS main
device keeps its body on vss, so the distributed ``vbn`` line carries no junction current.
It is wide enough to leave 0.1 V between ``iref`` and vdd at slow.

The cascode source nodes sit near 4 kT/q at every corner, so the main devices stay saturated
while the outputs keep 0.2 V to the rail at slow. The generators give these levels as the
difference of two gate voltages at different current densities. PMOS lvt thresholds depend
strongly on channel length, and differently at ss and ff. A single long PMOS generator left the
cascode source 0.14 V below vdd at slow but only 0.12 V at fast. The stack of seven 1 um by
0.5 um segments keeps the cascode's channel length, so its threshold tracks over the corners.
The NMOS threshold hardly depends on length, so a single 0.42 um by 8 um diode serves there.

Every p-well junction to the deep n-well is given as sidewall only (area 1e-9, perimeter
increased by the area times 0.3824/0.3743). The kit's pw2dn card divides its 900e-12 ohm series
resistance by the area, so an area in square microns leaves an internal branch that ngspice
resolves only to about 8 uA. With it the operating point hung or settled at a false state with
``vbnc`` above vdd. The sidewall form gives the card's capacitance within 4% from 0 to -0.55 V.

Results
-------

The figures come from scratch runs, which are not committed. The tree was fed 50 nA from an
ideal source on vdd, one unit sink and one unit source sat on the bias lines, and each unit's
output was swept from 0 to vdd in 5 mV steps.

+---------------------------------------------+--------------+--------------+--------------+
| figure                                      | tt           | slow         | fast         |
+=============================================+==============+==============+==============+
| unit sink, output 0.2 V to vdd, nA          | 49.89..50.12 | 49.84..50.08 | 49.88..50.26 |
+---------------------------------------------+--------------+--------------+--------------+
| sink 1% / 10% drop-out, output below, V     | 0.140 / 0.065| 0.120 / 0.055| 0.175 / 0.085|
+---------------------------------------------+--------------+--------------+--------------+
| unit source, output 0 to vdd-0.2 V, nA      | 49.62..50.50 | 47.83..48.58 | 51.83..52.87 |
+---------------------------------------------+--------------+--------------+--------------+
| source 1% / 10% drop-out, output above      | vdd-0.180 /  | vdd-0.165 /  | vdd-0.195 /  |
| (V)                                         | vdd-0.080    | vdd-0.080    | vdd-0.090    |
+---------------------------------------------+--------------+--------------+--------------+
| tree current, iref excluded, nA             | 98           | 83           | 107          |
+---------------------------------------------+--------------+--------------+--------------+
| vbn / vbnc, V                               | 0.298 / 0.387| 0.350 / 0.403| 0.228 / 0.352|
+---------------------------------------------+--------------+--------------+--------------+
| vbp / vbpc, V                               | 0.242 / 0.203| 0.088 / 0.044| 0.422 / 0.392|
+---------------------------------------------+--------------+--------------+--------------+
| unit sink cascode source, V                 | 0.122        | 0.093        | 0.148        |
+---------------------------------------------+--------------+--------------+--------------+
| unit source cascode source, below vdd, V    | 0.124        | 0.113        | 0.136        |
+---------------------------------------------+--------------+--------------+--------------+

The source is 4% low at slow, because the cascode of the NMOS sink in the PMOS leg runs in
triode there (``vbp`` is 0.09 V) and its main device has 3.1 kT/q. It is 5% high at fast,
where the PMOS leg's main device has only 0.12 V of gate drive, so its cascode is in triode and
the main device has 3.4 kT/q. The reference cascode at fast has 2.8 kT/q, which does not move
the current because the wide-swing loop holds the main device's drain at the units' level. All
other devices that must stay saturated keep at least 4 kT/q. At the edge of the output range at
slow (0.2 V from the rail) the unit cascodes have 3.8 kT/q (source) and 4.6 kT/q (sink).

With vdd ramped from 0 in 10 us, with the reference current either constant or ramped with vdd,
both units settle within 1% of their DC values by 11 us at every corner, with no other state.
A 10% step of the reference current with 1 pF on each bias line shows at most 0.2% overshoot.
Forty mismatch samples at slow give a standard deviation of 2.8 nA for one unit sink and 3.6 nA
for one unit source, the tree included. The difference between two units of the same kind has
3.0 nA (sinks) and 2.5 nA (sources).

Design failures
---------------

A PMOS reference diode without a cascode put the units 18% low at slow, from drain-induced
barrier lowering between its 0.36 V drain and the units' 0.11 V. The wide-swing cascode fixed it.
An NMOS sink without a cascode in the PMOS leg put the sources 16% high at fast for the same
reason, so that leg keeps its cascode and accepts the triode region at slow.
The first ``vbnc`` generator took its current from ``vbp``, which closed a loop through the PMOS
leg's NMOS cascode with a stable state at zero current. The generator now mirrors the ``vbpc``
stack.
