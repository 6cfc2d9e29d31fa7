Current conveyor
================

Design
------

``ccii`` is a second-generation current conveyor built from DTMOS devices. Its input stage is a
pair of pseudo-differential pairs, one NMOS and one PMOS, whose currents are summed in current mode
into one high-impedance node ``a``. Its output stage is class AB: m6 (NMOS) is driven from ``a``
directly and m5 (PMOS) through a floating battery from ``a`` to ``g5``, so both devices move
together in voltage and in antiphase in current. The z stage (m7, m8) repeats the x stage on the
same two gates, so the current out of ``z`` equals the current into ``x``. A Miller capacitor with
a nulling resistor from ``a`` to ``x`` closes the x loop, whose DC path runs through m6.

+-------+-----------------------------------------------------------------+
| port  | function                                                        |
+=======+=================================================================+
| vdd   | supply                                                          |
+-------+-----------------------------------------------------------------+
| vss   | ground                                                          |
+-------+-----------------------------------------------------------------+
| y     | voltage input, high impedance                                   |
+-------+-----------------------------------------------------------------+
| x     | current input, follows y                                        |
+-------+-----------------------------------------------------------------+
| xf    | gates of m1n and m1p, the x-side pair devices; tied to x        |
+-------+-----------------------------------------------------------------+
| z     | current output                                                  |
+-------+-----------------------------------------------------------------+
| vbn   | gate line of the tree's NMOS unit sink                          |
+-------+-----------------------------------------------------------------+
| vbp   | gate line of the tree's PMOS unit source                        |
+-------+-----------------------------------------------------------------+
| rgn   | drain of the n rail replica                                     |
+-------+-----------------------------------------------------------------+
| rgfn  | gate of the n rail pass device; tied to rgn                     |
+-------+-----------------------------------------------------------------+
| rgp   | drain of the p rail replica                                     |
+-------+-----------------------------------------------------------------+
| rgfp  | gate of the p rail pass device; tied to rgp                     |
+-------+-----------------------------------------------------------------+
| cq    | integrating node of the class-AB bias loop                      |
+-------+-----------------------------------------------------------------+
| cqf   | gates of the battery sinks; tied to cq                          |
+-------+-----------------------------------------------------------------+

The paired pins exist so that the stability bench can open each loop. The top cell ties them.

Input stage
-----------

Each pair (m1n and m2n, m1p and m2p) has no tail. Its source rail is regulated by a replica of
the y-side device, a fifth of its width, whose gate is on ``y`` and whose current comes from the
tree. When the replica carries more than its feed, its drain moves and the pass device corrects
the rail, so each pair half carries five times the feed (about 8 nA) wherever the rail can follow
``y``. The rail follows ``y``, so the pair current does not move with the output conveyor's
signal at P.

Neither half covers the whole swing of P at slow (ss, 0.45 V, 0 C). The NMOS half needs its
gate about 0.2 V above ground and starves below vcm, and the PMOS half needs its rail one
source-gate voltage above ``y`` and starves above vcm. Each half's two devices starve together,
so a starved half adds no offset. The summed current of the two x-side devices, which sets the
input transconductance, is shown below over the swing (operating points of one conveyor with the
output conveyor's loads, scratch deck, not committed). At tt and fast both halves conduct at vcm.

.. list-table::
   :header-rows: 1

   * - y - vcm, mV
     - -105
     - -60
     - -30
     - 0
     - +30
     - +105
   * - slow: m1n + m1p, nA
     - 6.2
     - 6.3
     - 7.2
     - 9.6
     - 8.8
     - 8.3
   * - slow: x - y, mV
     - 3.8
     - 2.9
     - 1.3
     - 0.1
     - -0.2
     - -0.3
   * - tt: m1n + m1p, nA
     - 12.2
     - 17.8
     - 18.0
     - 17.9
     - 17.6
     - 12.7
   * - fast: m1n + m1p, nA
     - 18.6
     - 19.5
     - 19.8
     - 20.0
     - 20.5
     - 28.4

The handover at slow lies between vcm - 60 mV and vcm, where neither half is fully on but their
sum does not dip below the value at the ends, and x - y moves by 3.8 mV across it.

The NMOS pair's drains must stay 4kT/q above its rail with ``y`` at vcm + 105 mV at slow, where a
plain PMOS diode would leave them 85 mV. Its loads are therefore level-shifted mirrors: an NMOS
follower from the drain drives the mirror gate, so the drain sits the follower's gate-source
voltage above a plain diode. The shift is 0.17 V at slow, where it is needed, and a few tens of
millivolts at fast, where the PMOS diode voltage is itself small.

The four pair currents reach ``a`` through mirrors: m4n sources I(m1n), m4p sinks I(m1p), and
the y-side currents return through two mirrors each (m4nr, mk, mkm and m4pr, mh, mhm). The
x-side paths have one mirror each, so the x loop sees one mirror pole per half.

At fast, the PMOS replica's drain cannot rise above its rail, so the pass device cannot be
turned off. The PMOS rail is therefore fed through a 20 nA source from the tree, which caps the
PMOS half where its regulator cannot act. There the PMOS half works as a tailed pair.

Output stage and class-AB bias
------------------------------

The battery is a 20 Mohm res_xhigh_po from ``a`` to ``g5``, bypassed by 2.9 pF, with a current
Ib = Ip - In through it. Ip comes from a PMOS source on ``vbp``, In from an NMOS sink whose gate
is the bias loop's node ``cq``. The same two currents are returned at ``a`` through matched
mirrors (``nb`` and ``qp``), so the battery draws no current from ``a``. The battery is a true
level shift at every frequency, because the current sources' output resistance is far above
20 Mohm.

The battery voltage that gives the quiescent current changes sign over the corners: about
-0.16 V at slow, where the PMOS needs more gate drive than the NMOS, and +0.26 V at fast. It is
set by a replica output stage (m5r over the diode m6r) with its own battery. A fifth-size copy of
m6r is compared at ``cq`` with 5 nA from the tree, and ``cq`` sets In of both batteries, so the
quiescent current follows iref at every corner. ``cq`` carries 11.8 pF to vdd, which makes it the
loop's dominant pole and also makes ``cq`` start high at power-up, so the loop slews down on the
replica's large start current rather than charging from 5 nA.

The output devices are sized for the z-to-x match against the load on ``a``. m5 loads ``a`` only
through the battery capacitor, so it is the larger. Its width-to-length ratio is set by fast,
where its gate must stay more than 0.1 V below vdd at the quiescent current.

Figures
-------

The figures below come from ``signoff sim signoff/pocalis.toml BENCH --corner CORNER --samples 0``
on the extracted conveyor (``make extracted``), and from ``signoff sim records/records.toml ccii_ab
--corner CORNER --schematic``, which probes the output devices by name and so needs the schematic.
``ccii_op`` gives each figure at y = vcm and vcm +- 105 mV.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - quiescent current of m5 and m6, both conveyors, nA (ccii_ab, schematic)
     - 24.9
     - 25.2
     - 24.9 to 25.0
   * - input conveyor over the 100 nA pp sine at f0: m5 / m6, nA (ccii_ab, schematic)
     - 13.2 to 56.8 / 6.6 to 63.4
     - 14.0 to 55.5 / 4.7 to 64.4
     - 13.5 to 57.1 / 7.0 to 63.6
   * - output conveyor over the same sine: m5 / m6, nA (ccii_ab, schematic)
     - 17.3 to 38.5 / 12.5 to 43.2
     - 18.8 to 36.1 / 12.4 to 41.5
     - 17.8 to 37.9 / 13.2 to 42.0
   * - x - y, mV (ccii_op)
     - -1.6 to -1.4
     - -0.2 to 4.2
     - -13.0 to -6.2
   * - x resistance at 1 kHz, kohm (ccii_op)
     - 46 to 70
     - 76 to 150
     - 58 to 143
   * - output resistance of the x stage, Mohm (ccii_op)
     - 51 to 83
     - 37 to 75
     - 67 to 97
   * - output resistance of the z stage, Mohm (ccii_op)
     - 88 to 90
     - 78 to 80
     - 100 to 102
   * - current gain at 1 kHz (ccii_op)
     - 0.969 to 0.990
     - 0.968 to 0.995
     - 0.964 to 0.985
   * - capacitance at y, two conveyors, pF (ccii_op)
     - 0.68 to 1.24
     - 0.80 to 1.01
     - 0.76 to 1.05
   * - smallest pair drain-source voltage, mV (ccii_op)
     - 56
     - 96
     - 16
   * - x-loop margin, input / output conveyor, deg (stb)
     - 59.2 / 89.8
     - 77.3 / 93.0
     - 54.6 / 79.8

The pair drain-source figure is the smallest over the three levels of ``y``. At fast it is the
PMOS half at vcm - 105 mV, which then conducts in its linear region while the NMOS half carries
the signal.

Known limits
------------

The Miller capacitor's current at the output conveyor's x node is conveyed to ``z`` together
with the current in R2. It is jwCm times the swing of x2, which follows P. The x stage also
carries vx/ro, which the z stage, at the load's voltage, does not. Together they made the current
out of ``z`` about 13% larger than the current in R2 at f0 in range A at slow (scratch rerun of the
``ac_a`` deck), and the channel's gain 0.75 to 1.1 dB above 1/2 with a full-size z stage. A
Miller capacitor must draw its current from x, so this term can only be made smaller. The z stage
is therefore drawn at 0.97 of the x stage, which takes about 0.5 dB off the channel, and the
conveyor's current gain at 1 kHz is 0.964 to 0.995 against the plan's 1% (stretch row
``ccii_alpha``). The capacitor is 2.2 pF because the input conveyor's x is left open by its
current source: there the output pole is set by the capacitance of ``a`` and ``x``, and less
compensation loses the margin at fast.

The x resistance at 1 kHz is 46 to 150 kohm against the plan's 2 kohm. The plan set 2 kohm so
that a pair current swinging fifteen times with P would keep Rx below 25 kohm. Here the pair
current follows the replica, not P, so the figure that matters is Rx against R2: 2 to 7% of R2,
which the f0 and gain rows include.

The capacitance at ``y`` is 0.34 to 0.62 pF a conveyor against 0.3 pF, mostly the wells of the
two y-side pair devices and their replicas. It adds 1 to 2% to C1.

The channel's gain spreads by about 1.4 dB over 40 mismatch samples at slow. Scratch reruns of
the sample decks of ``ac_a`` and ``ac_b`` at slow, with a trial z stage of 0.96, show where: the
output conveyor's voltage gain from P to x2 was 0.978 in the nominal run, 1.062 in the range A
sample with the highest gain and 0.889 in the range B sample with the lowest, while the current
out of ``z`` against the current in R2 moved by 3% or less. Where a pair's
rail regulator is out of regulation, which happens near mid-rail at slow, the y-side device's
current follows y and its difference with the x side is formed through the load mirrors: one
mirror on the x side and two on the y side, of 5 to 10 um2 each. A mismatch of those mirrors then
scales the follower's gain. Larger mirrors would lower their pole, which the x loop cannot spare
at fast; this has not been tried in a run.

Design failures met
-------------------

The first cut sensed only the output conveyor's loads. With the input conveyor's own load, a
current source of 100 Mohm and 1 pF on x, the x loop had 18 deg at tt: the open x makes the output
pole depend on the capacitance of ``a`` and ``x``, and 4 um output devices on ``a`` put it near
50 kHz. Shorter, smaller output devices and a 1.8 pF Miller capacitor with 200 um of nulling
resistor gave 52 deg or more at every corner and crossing on the schematic.

The extracted cell then left the input conveyor 38.3 deg at fast (``stb``, 48.7 kHz crossing).
Magic's wiring and well capacitance took about 8 deg and the added well junctions about 6 deg,
spread over ``a``, ``xf``, ``y`` and the mirror nodes, with no single node to blame: removing the
junctions of m6 and m8 alone gave back 1.6 deg. Scratch runs of loop 1 at fast on the extracted
netlist gave 45.4 deg with the capacitor at 2.2 pF, 46.1 deg with 0.8 Mohm more nulling resistor,
and 53.4 deg with both, while 3 Mohm more resistor fell to 23 deg and no resistor to 14 deg. The
capacitor is now two 23.5 um units (2.2 pF) and the resistor 300 um, which gives 54.4 deg at fast
and 59.1 deg at tt on the extracted cell (``stb``).

The first bias loop charged ``cq`` from 1 nA into 3 pF, so at slow the output stage stayed off for
2 ms after power-up. Tying the capacitor to vdd makes ``cq`` start high.

A replica-to-main mismatch of the battery currents moved the quiescent current of single
mismatch samples from 3 to 36 nA with 10 to 20 um2 battery devices. The battery devices are now
100 to 320 um2 and long, which gives 16 to 41 nA over 40 samples at slow. A sense device with a
different length from m6r moved the quiescent current by a factor of two, so m6s keeps m6r's
length.

At fast the PMOS pass device could not be turned off, and the PMOS half drew 390 nA with ``y``
at vcm - 105 mV. The 20 nA source in series caps it.

The power-up transient once settled on a false state drawing milliamps. The bias tree's link from
``iref`` to ``vbn`` was a 1 um res_xhigh_po, whose body model turns negative with a few volts
across it. It is plain poly now.
