Current conveyor
================

Design
------

``ccii`` is a second-generation current conveyor of eight transistors with its bias legs. The
input pair (m1 on ``xf``, m2 on ``y``) is NMOS DTMOS in isolated p-wells, with its sources on a
rail ``vsn``. Its load is a PMOS DTMOS mirror whose diode (m3) sits on the ``xf`` side, so the
output node ``a`` rises with ``x`` and falls with ``y``. The x stage is m5, a PMOS DTMOS driven
from ``a``, against m6, a sink biased from ``vbn``. The z stage (m7, m8) repeats the x stage, so
the current out of ``z`` equals the current into ``x``. A Miller capacitor with a nulling
resistor from ``a`` to ``x`` closes the x loop.

+-------+---------------------------------------------------------------+
| port  | function                                                      |
+=======+===============================================================+
| vdd   | supply                                                        |
+-------+---------------------------------------------------------------+
| vss   | ground                                                        |
+-------+---------------------------------------------------------------+
| y     | voltage input, high impedance                                 |
+-------+---------------------------------------------------------------+
| x     | current input, follows y                                     |
+-------+---------------------------------------------------------------+
| xf    | gate of the x-side pair device; tied to x in the channel      |
+-------+---------------------------------------------------------------+
| z     | current output                                                |
+-------+---------------------------------------------------------------+
| vbn   | gate of the tree's NMOS unit sink                             |
+-------+---------------------------------------------------------------+
| vbp   | gate of the tree's PMOS unit source                           |
+-------+---------------------------------------------------------------+
| rg    | drain of the regulator replica                                |
+-------+---------------------------------------------------------------+
| rgf   | gate of the regulator pass device; tied to rg in the channel  |
+-------+---------------------------------------------------------------+

The pair has no tail. Its source rail is regulated by a replica of one pair half (xmr) whose gate
is on ``y`` and whose drain takes about 6 nA from eight PMOS unit sources in series. When the
replica carries more than that, ``rg`` falls and the pass device xmp lets ``vsn`` rise. The rail
therefore sits one pair gate-source voltage below ``y``, and each pair half carries about 12 nA
at every corner and every common-mode level that the rail can reach. Because the replica gate is
on ``y`` and not on ``vcm``, the pair current does not follow the signal of the output conveyor,
whose ``y`` is node P.

The cell draws 156 to 176 nA at tt, most of it in the two 62 nA sinks.

Sizing
------

The pair devices are 50 um by 2 um, two a side. Lvt devices of 2 um length pass more current
per square at ss than shorter ones, whose halo raises the threshold. The x and z PMOS devices
are 288 um by 8 um, which gives 100 nA at a source-gate voltage of 0.33 V at slow and an output
resistance near 100 Mohm. Each sink is five strings of four unit NMOS devices in series, about
62 nA with a higher output resistance than single units. The stage is class A, and 62 nA
covers the 50 nA peak of the input current.

The Miller capacitor is 27 um by 27 um (1.5 pF) with 350 um of res_xhigh_po in series. This
gives 55 deg at 55 kHz for the input conveyor at tt, the lowest margin of the four loops.

Known limits
------------

The output conveyor's x node carries the Miller capacitor. Its current is conveyed to ``z``
together with the current in R2, as is the low-pass term (vx - vz)/ro of the x and z stages.
Both raise the gain. The channel's peak gain reads 0.71 dB above 1/2 in range A and 0.40 dB in
range B, and f0 reads 2.8% and 1.4% above the formula. The share of each effect has not been
measured. A smaller capacitor lowers its share and the phase margin together.

At slow, 0.45 V and 0 C, the pair runs out of drain headroom when ``y`` rises about 60 mV above
``vcm``. The mirror diode then needs 0.35 V, which leaves the pair's drains below the regulated
rail. With ``y`` at ``vcm`` + 105 mV the smaller pair drain-source voltage is 5.8 mV and the
current gain falls to 0.80 (``ccii_op``, slow). This is the cause of the THD and phase-margin
misses at slow. A diode load small enough for slow leaves too little source-gate voltage at fast,
so a single input pair of either type cannot cover vcm +- 105 mV at slow with these devices.

Design failures met
-------------------

The first cut used current-source loads on both pair halves and regulated the rail through the
``y``-side device. The x loop then had positive feedback: its loop gain read 180 deg at 10 Hz in
the stability bench. The regulated device was moved to the ``xf`` side, which fixed the sign.

With the regulated device on the ``xf`` side, the x loop passed through the regulator, whose
second pole at ``vsn`` (about 70 kHz, from the pair's large source capacitance) limited the x
loop to about 25 kHz. Below ``y`` of about 0.15 V at tt the rail could fall no further, the
regulator saturated, and the x loop opened, so ``x`` collapsed to ground. The mirror load with a
separate replica fixed both: the x loop no longer runs through the regulator, and the mirror
keeps the loop closed when the rail bottoms out.

The first x and z devices were 72 um by 2 um with two-unit sinks. Their output resistance was
20 Mohm, and the low-pass path (vx - vz)/ro raised the gain. They were lengthened to 8 um and the
sinks were made of strings, which brought the z output resistance to 66 Mohm at tt.

A class-AB stage was tried with m6 and m8 as copies of m1 (gate on ``xf``, source on ``vsn``), so
that the quiescent current follows the pair current. The signal current of m6 and m8 then
flows into ``vsn``, the regulator could not hold the rail (50 mV of ripple at f0), and the
transient THD was 18% to 26% at tt. The class-A stage was kept.

The first bias units (2 um by 8 um) could not carry 50 nA at slow within the headroom, which
starved the pair. The tree's wide units (20 um by 1 um NMOS, 16 um by 2 um PMOS) replaced them.

In some mismatch samples at slow the expression inside the res_xhigh_po body ran away during
the first Newton steps and ngspice printed an error, which voids the run. Every bench now starts
the operating point from mid-rail on the signal nets with ``.nodeset``.

The figures on this page come from ``signoff run signoff/pocalis.toml`` (schematic), except the
2 um output devices, the first cut, the class-AB stage and the 70 kHz pole, which come from
scratch runs that are not committed.
