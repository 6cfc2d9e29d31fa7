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

The figures below come from ``signoff sim signoff/pocalis.toml BENCH --corner tt,slow,fast``
(schematic) and from ``signoff sim records/records.toml ccii_ab --corner CORNER --schematic``,
which probes the output devices by name.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - quiescent current of m5 and m6, both conveyors, nA (ccii_ab)
     - 24.9
     - 25.2
     - 25.0
   * - input conveyor over the 100 nA pp sine at f0: m5 / m6, nA (ccii_ab)
     - 13.3 to 56.7 / 6.5 to 63.4
     - 14.2 to 55.3 / 4.7 to 64.4
     - 13.6 to 57.0 / 6.9 to 63.6
   * - output conveyor over the same sine: m5 / m6, nA (ccii_ab)
     - 17.2 to 38.8 / 12.2 to 43.7
     - 18.8 to 36.4 / 12.1 to 42.1
     - 17.7 to 38.2 / 13.0 to 42.4
   * - x - y at y = vcm - 105, vcm, vcm + 105 mV, mV (ccii_op)
     - -1.6 to -1.3
     - -0.3 to 3.8
     - -11.9 to -6.4
   * - x resistance at 1 kHz, kohm (ccii_op)
     - 34 to 52
     - 63 to 109
     - 49 to 107
   * - output resistance of the z stage, Mohm (ccii_op)
     - 92 to 93
     - 80 to 82
     - 105 to 107
   * - current gain at 1 kHz (ccii_op)
     - 0.997 to 1.014
     - 0.994 to 1.017
     - 0.995 to 1.011
   * - capacitance at y, two conveyors, pF (ccii_op)
     - 0.76 to 1.25
     - 0.93 to 1.16
     - 0.72 to 1.00
   * - smallest pair drain-source voltage, mV (ccii_op)
     - 73
     - 118
     - 22
   * - x-loop margin, input / output conveyor, deg (stb)
     - 59.6 / 82.2
     - 76.3 / 87.8
     - 52.1 / 73.6

The pair drain-source figure is the smallest over the three levels of ``y``. At fast it is the
PMOS half at vcm - 105 mV, which then conducts in its linear region while the NMOS half carries
the signal.

Known limits
------------

The Miller capacitor's current at the output conveyor's x node is conveyed to ``z`` together
with the current in R2. It is jwCm times the swing of x2, which follows P, so it raises the
channel's gain near f0 (about 0.7 dB in range A at tt) and moves f0 up by about 2%. The same holds
for the difference (vx - vz)/ro between the x and z stages. A Miller capacitor must draw its
current from x, so this term can only be made smaller. The capacitor is 1.8 pF because the input
conveyor's x is left open by its current source: there the output pole is set by the capacitance
of ``a`` and ``x``, and less compensation loses the margin at fast.

The x resistance at 1 kHz is 34 to 109 kohm against the plan's 2 kohm. The plan set 2 kohm so
that a pair current swinging fifteen times with P would keep Rx below 25 kohm. Here the pair
current follows the replica, not P, so the figure that matters is Rx against R2: 2 to 5% of R2,
which the f0 and gain rows include.

The capacitance at ``y`` is 0.36 to 0.63 pF a conveyor against 0.3 pF, mostly the wells of the
two y-side pair devices and their replicas. It adds 1 to 2% to C1.

Design failures met
-------------------

The first cut sensed only the output conveyor's loads. With the input conveyor's own load, a
current source of 100 Mohm and 1 pF on x, the x loop had 18 deg at tt: the open x makes the output
pole depend on the capacitance of ``a`` and ``x``, and 4 um output devices on ``a`` put it near
50 kHz. Shorter, smaller output devices and a 1.8 pF Miller capacitor with 200 um of nulling
resistor give 52 deg or more at every corner and crossing.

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
