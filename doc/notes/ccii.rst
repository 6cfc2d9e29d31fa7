Current conveyor
================

Design
------

``ccii`` is a second-generation current conveyor built from DTMOS devices. Its input stage is a
pair of pseudo-differential pairs, one NMOS and one PMOS, whose currents are summed in current mode
into one high-impedance node ``a``. Each pair has its source rail regulated by a replica of its
y-side device, so that the rail follows ``y`` and the pair works as a tailed pair. Its output stage
is class AB: m6 (NMOS) is driven from ``a`` directly and m5 (PMOS) through a floating battery from
``a`` to ``g5``. The z stage (m7, m8) is the same size as the x stage and sits on the same two
gates. A Miller capacitor with a nulling resistor from ``a`` to ``x`` closes the x loop, and twin
outputs of the input stage's mirrors return the Miller current to ``z``, so the current out of
``z`` equals the current into ``x`` from outside.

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
| rgn   | integrating node of the n rail regulator                        |
+-------+-----------------------------------------------------------------+
| rgfn  | gate of the n rail pass device; tied to rgn                     |
+-------+-----------------------------------------------------------------+
| rgp   | integrating node of the p rail regulator                        |
+-------+-----------------------------------------------------------------+
| rgfp  | gate of the p rail pass device; tied to rgp                     |
+-------+-----------------------------------------------------------------+
| cq    | integrating node of the class-AB bias loop                      |
+-------+-----------------------------------------------------------------+
| cqf   | gates of the battery sinks; tied to cq                          |
+-------+-----------------------------------------------------------------+

The paired pins exist so that the stability testbench can open each loop. The top cell ties them.

Input stage
-----------

Each half is a pseudo-differential pair (m1n and m2n, m1p and m2p) with no tail. Its source rail
(``vsn``, ``vsp``) is regulated by a fifth-size replica of the y-side device, whose gate is on
``y``. Where the rail follows ``y``, the y-side current is fixed and the x-side current must match
it, so the follower gain is set by the loop. Where a rail cannot follow, its half's current moves
with ``y`` and the balance at ``a`` shifts between the two halves. The follower then errs by the
offset difference of the halves over the distance in which the shares change, about n·Ut, and by
any other current into ``a`` over the pair current.

At slow (ss, 0.45 V, 0 C) the two gate voltages have to fit under 0.45 V together with the pass
devices. A DC sweep of single DTMOS devices at ss, 0 C (scratch deck, 10 um wide, 0.1 V across)
gives the n device 0.204 V at 1 nA per 10 um at every length from 0.5 to 2 um, so only width
lowers it, and the p device 0.258 V at L = 2 um and 0.228 V at L = 1 um. At ff, 70 C the same p
device conducts 0.98 (L = 2) and 2.7 nA (L = 1) per 10 um with no gate voltage. The pairs are
therefore wide and at low density: m1n and m2n 100/0.5 at about 7 nA, m1p and m2p 150/1 at about
7 nA. At slow with ``y`` at vcm the n rail sits 34 mV above ground and the p rail 27 mV below vdd,
so both regulate there, and from about vcm - 30 mV to vcm + 20 mV together. Below that band the
n half hands over to the p half, above it the p half to the n half.

A handover can only be made harmless by equal offsets in the two halves. The n half's x-side
current and the p half's y-side current reach ``a`` through the level-shifted mirror m3n/m4n (m4pr
returns into ``bn``), the n half's y-side current through m3nr/m4nr and mk/mkm, and the p half's
x-side current through m3p/m4p. Every mirror output into ``a`` thus sits near the voltage of its
input. The systematic gain of the m3n mirror left the halves 0.5 mV apart and gave 1.5% of
follower error at slow in the handover below vcm; m4pr is 2% wider than its diode to cancel it.

The n pair's loads are level-shifted mirrors: an NMOS follower (mdn) from the drain drives the
mirror gate, so the drain sits the follower's gate-source voltage above a plain diode and m1n keeps
its headroom with ``y`` at vcm + 105 mV. m3n is narrow and long (1/4) and mdn wide (5/1), so m3n
also keeps its own drain voltage at ff, 70 C, where the PMOS threshold is the lower one.

Rail regulators
---------------

Each regulator compares its replica's current with a feed from the tree in a folded stage. For the
n rail, the feed xirn (1.6 nA at slow) enters the replica's drain ``rdn``, and the feed less the
replica current flows through the common-gate PMOS xcgn into the integrating node ``rgn``, where
the sink xisn_r takes 0.21 nA. The replica current is the difference, 1.4 nA at slow, a ratio of
tree currents. ``rgn`` drives the pass gate of mpn. The common-gate device is at lower density than
the tree's unit, so ``rdn`` sits about 130 mV below vdd: the feed and the replica both keep
4kT/q, the replica also at ff, 70 C with ``y`` at vcm + 105 mV, which a replica whose drain is
the pass gate could not do. The p regulator is folded the same way with the NMOS common-gate
device xcgp, the feed sink xirp and the source xisp_r, and its pass device mpp is 40/4 so that at
ff, 70 C, with its gate within about 40 mV of vdd, it can turn off.

A zero-biased p DTMOS device, xlkn (5/1), adds its leakage to the n feed. The leakage is large
at ff, 70 C only (about 1.4 nA) and below 0.1 nA at tt and slow, so it raises the n half's current
at fast, where the n half carries the signal over the whole range.

A rail that runs out of regulation for part of a signal period winds its integrator up to the
limit, and the recovery is a slew on the sink or source current. The integrating capacitors are
therefore small (7 um and 3 um MIM units, the pass gate adds its own), and a diode of the pass
device's own type on each integrating node (xcln 0.42/4, xclp 0.42/8) bounds the wind-up. At the
regulating level a diode takes about a twentieth of the sink's current, and each 30 mV beyond it
about three times more, so it tracks the pass device over the corners. It also lowers each
regulator's loop gain at 10 Hz to between 2.3 and 7 (10 to 12 without it), which is why the rails
follow ``y`` by 0.95 to 0.98 rather than closer to one.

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
m6r is compared at ``cq`` with 7.5 nA from the tree, and ``cq`` sets In of both batteries, so the
quiescent current (30.1 to 30.6 nA) follows iref at every corner. ``cq`` carries 11.8 pF to vdd, which
makes it the loop's dominant pole and also makes ``cq`` start high at power-up, so the loop slews
down on the replica's large start current rather than charging from the tree.

The output devices are sized for the z-to-x match against the load on ``a``. m5 loads ``a`` only
through the battery capacitor, so it is the larger. Its width-to-length ratio is set by fast,
where its gate must stay more than 0.1 V below vdd at the quiescent current.

Compensation and z stage
------------------------

The Miller capacitor is 2.5 pF (two 25 um units) with a 180 um res_xhigh_po nulling resistor
(about 1 Mohm). The input conveyor's x is left open by its current source, so its output pole is
set by the capacitance of ``a`` and ``x`` against the transconductance of m5 and m6, which is why
the class-AB stage idles at about 30 nA. The level-shifted mirrors of the n half sit inside the
loop too, and the current of their followers (mdn, mdnr, 20/1 over 1.68/2 sinks) sets the pole at
their gates.

The nulling resistor, the capacitance of ``a`` and ``x`` and the transconductance of m5 and m6
form a pole pair near 100 kHz, above the loop's unity gain, whose damping falls as the product of
the resistor and that transconductance rises. The product is largest at ff, 70 C with the high
resistor sheet and the input's +50 nA in m6, which raises the transconductance by half. The
resistor is short enough to keep about 7 dB of gain margin there (``stb_iin`` at fast_rc_high,
``signoff/crossed.toml``), and the capacitor large enough to keep about 55 deg where the phase
margin is lowest, at fast and at slow with low passives, with the input current flowing out of
``x``. A longer resistor gains phase there and loses gain margin where the transconductance is
high. More capacitance lowers the loop gain at f0 at slow, where the follower's error in the
handovers sets the THD, most of all in the bank's 5 kHz channel.

By KCL at ``x``, the x stage carries the current into ``x`` from outside plus the current that
flows from ``a`` through the Miller capacitor. By KCL at ``a``, the net output current of the input
stage's mirrors equals that Miller current plus the current that charges ``a`` and ``g5``. Twins
of the three mirror outputs into ``a`` (m4nz, mkmz, m4pz, the same sizes) send the same net current
into ``z``, and m7 and m8 are the size of m5 and m6, so the current out of ``z`` is the current into
``x`` from outside, less only the small charging current of ``a`` and ``g5``. The twins also add
their own mismatch and offset to ``z`` and lower its output resistance.

Variant for the bank's 5 kHz channel
------------------------------------

The bank's fourth channel has half the capacitance (15.9 pF, ten units a capacitor). It is run on a
copy of the project with ``variants/capbank_half_units.patch`` by ``make channel-5k``
(``tclsh variants/channel_5k.tcl``, add ``--schematic`` to run without the extracted conveyor),
which runs ``ac_a`` and ``tran_a`` at tt, slow and fast. The formula is taken from the patched bank's
own capacitors, as in ``ac_a``.

.. list-table::
   :header-rows: 1

   * - figure (``make channel-5k``, extracted conveyor)
     - tt
     - slow
     - fast
     - limit
   * - f0, Hz (``ac_a``)
     - 5025
     - 3579
     - 7592
     -
   * - f0 against the formula, % (``ac_a``)
     - +1.90
     - +0.49
     - +4.77
     - 10 at tt
   * - peak gain, dB (``ac_a``)
     - -5.66
     - -5.98
     - -5.61
     - -6 +- 1.5
   * - THD at 100 nA pp, % (``tran_a``)
     - 2.07
     - **8.45**
     - 4.64
     - 5

The previous conveyor read f0 10.4% above its formula at tt, -4.49 dB at tt, -4.21 dB at fast and
6.78% THD at slow on this variant. f0 and the gain now hold at the three corners, but THD at slow
misses 5% (listed as ``channel_5k_thd``). On the schematic of the conveyor as first settled (1.8 pF,
25 nA of class-AB current) the variant read 1.53 / 4.77 / 3.21% THD at tt / slow / fast
(``tclsh variants/channel_5k.tcl --schematic``). The extracted cell needs 2.5 pF and 30 nA for its
x-loop margins (see the design failures below and the compensation above), which lowers the loop
gain at 3.5 kHz. Before the wind-up diodes and with 2.2 pF, the output conveyor's x2 - P swung
by about +-13 mV over a period at slow (a copy of the variant's ``tran_a`` deck that samples the
nodes), mostly the x loop's limited gain at 3.5 kHz, and the n rail stayed at ground from
P = vcm - 45 mV down and back up to vcm, although it regulates from vcm - 30 mV in a static sweep,
because its integrator wound up from 0.26 to 0.41 V and returned on the 0.21 nA sink.

Figures
-------

The figures below come from ``signoff sim signoff/pocalis.toml BENCH --corner CORNER --samples 0
--schematic`` on the netlist of this note as it stood with 2.2 pF of Miller capacitance and 300 um
of nulling resistor; they were not rerun on the schematic after the change to 2.5 pF and 180 um,
and none is from the extracted conveyor, whose figures follow in the second table. ``ccii_ab`` is run as ``signoff sim records/records.toml ccii_ab --corner
CORNER --schematic``. ``ccii_op`` steps ``y`` over vcm +- 105 mV in 15 mV steps and gives the
range over the steps.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - follower error at 10 Hz, largest over the steps, % (ccii_op follow_err_pct)
     - 0.53
     - 0.52
     - 0.33
   * - rail tracking at 10 Hz, the better rail, smallest over the steps (ccii_op track_min)
     - 0.952
     - 0.957
     - 0.972
   * - replica drain-source voltage less 4kT/q, smallest, mV (ccii_op replica_margin_mv)
     - +51.8
     - +97.5
     - -67.9
   * - x - y, mV (ccii_op)
     - -1.20 to -1.04
     - 0.22 to 0.47
     - -3.38 to -3.06
   * - x resistance at 1 kHz, kohm (ccii_op)
     - 40 to 50
     - 56 to 109
     - 48 to 65
   * - output resistance of the x stage / z node, Mohm (ccii_op)
     - 56 to 92 / 60 to 62
     - 41 to 81 / 54 to 66
     - 73 to 103 / 53 to 57
   * - current gain at 1 kHz (ccii_op)
     - 0.985 to 1.003
     - 0.976 to 1.002
     - 0.970 to 0.986
   * - capacitance at y, two conveyors, pF (ccii_op)
     - 0.43 to 0.55
     - 0.51 to 0.99
     - 0.41 to 0.44
   * - supply current of one conveyor, nA (ccii_op iq_na)
     - 251 to 261
     - 252 to 282
     - 238 to 257
   * - quiescent current of m5 and m6, both conveyors, nA (ccii_ab, records/records.toml)
     - 30.1
     - 30.6
     - 30.2
   * - input / output conveyor's m6 over the 100 nA pp sine at f0, nA (ccii_ab)
     - 9.9 to 67.7 / 16.8 to 48.4
     - 7.5 to 69.2 / 16.9 to 47.7
     - 10.4 to 67.7 / 17.9 to 46.7
   * - smallest pair drain-source voltage, mV (ccii_op)
     - 46.7
     - 92.4
     - 11.0
   * - x-loop margin, input / output conveyor, deg (stb)
     - 70.8 / 83.1
     - 76.0 / 84.1
     - 59.5 / 78.3
   * - n rail / p rail regulator margin, input / output conveyor, deg (stb)
     - 75.7 / 73.8, 86.6 / 79.2
     - 82.0 / 71.2, 98.0 / 82.3
     - 85.9 / 84.0, 95.5 / 88.6
   * - x-loop margin with the output conveyor's loads, deg (ccii_loop, signoff/ccii.toml)
     - 83.1 to 84.6
     - 84.1 to 95.1
     - 78.3 to 85.6

The channel on the extracted conveyor (``signoff run signoff/pocalis.toml`` of the CI run named in
the README, on a clean clone of commit 749f503):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - range A f0, Hz / against the formula, % (ac_a)
     - 2539 / 1.98
     - 1825 / 1.49
     - 3754 / 2.59
   * - range B f0, Hz / against the formula, % (ac_b)
     - 1277 / 1.63
     - 921 / 1.49
     - 1872 / 1.35
   * - peak gain, range A / B, dB (ac_a, ac_b)
     - -5.86 / -5.98
     - -6.08 / -6.16
     - -5.97 / -6.12
   * - THD at 100 nA pp, range A / B, % (tran_a, tran_b)
     - 0.67 / 0.27
     - 3.33 / 1.58
     - 1.39 / 0.46
   * - x-loop margin, input / output conveyor, levels of P, deg (stb)
     - 67.3 / 74.7
     - 73.6 / 78.0
     - 58.4 / 70.3
   * - x-loop margin, input / output conveyor, -50 to +50 nA into iin, deg (stb_iin)
     - 64.8 / 74.8
     - 68.8 / 78.0
     - 55.6 / 70.6
   * - follower error, largest over the steps, % (ccii_op)
     - 0.38
     - 0.69
     - 0.29
   * - start-up settling, ms (startup)
     - 0.84
     - 1.16
     - 0.78
   * - output noise over the passband gain, nA rms (noise)
     - 0.111
     - 0.106
     - 0.099

With 40 mismatch samples at slow on the extracted conveyor range A reads 1805 to 1845 Hz and
-6.58 to -5.37 dB, range B 912 to 931 Hz and -6.62 to -5.51 dB (same run). The schematic of the conveyor as
first settled read -6.99 to -5.68 dB (A) and -7.01 to -5.77 dB (B) (``--samples 40 --schematic``).
Reruns of sample decks with probes (on the netlist before the wind-up diodes) showed the output conveyor's x2/P at 1.8 kHz between
0.992 and 0.999 in every sample examined, so the follower no longer spreads the gain. In the lowest
sample the input conveyor gave 3.6% less P and the output conveyor 5.6% less current than nominal.
At fast, 40 samples (outside the specification's mismatch rows) read -6.79 to -5.72 dB (range A)
and -6.86 to -5.86 dB (range B), sigma 0.23 dB, on the schematic of the conveyor as first settled. The spread comes from the current gain of both
conveyors: m7 against m5 and m8 against m6 (64 and 90 um2) in subthreshold, about 3% of current per
mV of threshold mismatch.

Known limits
------------

The p replica does not keep 4kT/q at fast in the lower half of the range: 49 mV at y = vcm -
105 mV against 118 mV on the extracted conveyor (50.4 mV on the schematic). At ff, 70 C the p DTMOS leaks so much that its source settles below ``y``,
and the feed sink under ``rdp`` needs about 2.5 Ut. Mirroring the leakage of a zero-biased p DTMOS
into ``rdp`` raised it to 85.5 mV (10 um), 103 mV (20 um) and 114 mV (30 um), but took the input
conveyor's x-loop margin at fast to 60, 37 and 24 deg on the schematic, and with 10 um the THD of
range A at slow needed 2.75 pF of Miller capacitance and read 4.5%. The boost was dropped. The n
half regulates over the whole range at fast, so the follower error there is 0.33% at most.

The mismatch rows at slow hold, but the lowest sample sits 0.51 dB (range B) and 0.58 dB (range A)
from -7.5 dB on the extracted conveyor, not 1 dB. The spread is that of the z-to-x current match in subthreshold. Output
devices of twice the area gave 53 deg and of four times the area 40 deg of x-loop margin at fast on
the schematic, so they were not adopted.

The nominal gain sits 0.04 to 0.41 dB below -6.02 dB. The z node's output resistance (39 to 65
Mohm with the twins) shunts R1 in the input conveyor, and the x resistance adds to R2 in the output
conveyor.

THD at slow is 2.24% in range A and 4.77% in the 5 kHz variant against 5% on the schematic. Both
come from the handovers of the two halves, which lie inside the swing of P at slow, and from the
limited loop gain at f0, so the variant's margin is small.

The p pair has 11 mV across it at fast with ``y`` at vcm - 105 mV, where it conducts in its linear
region with its source below its gate. The n half carries the signal there.

The capacitance at ``y`` is 0.2 to 0.5 pF a conveyor on the schematic, more than the 0.3 pF budget
in the handover band at slow, and the well junctions of the wide pairs add to it in the layout.

Design failures met
-------------------

The first repair kept the bank of the previous conveyor and widened the n pair. Both rails then
regulated at slow between vcm - 45 and vcm - 15 mV, but the follower error rose to 5.2% below it:
the n half still carried a third of the current where its rail stopped, and the level-shifted n
mirror, whose input sat 30 mV from vdd at low current, gave a mirror gain of 1.7. At fast the
same mirror's input fell into its linear region at any current (mirror gains of 6 to 9), which put
x 15 mV below y and gave x/y up to 1.11. A denser m3n (1/4) and a wider follower fixed both.

The p half's y-side current once returned to ``a`` through an NMOS and then a PMOS mirror (node
``h``). The NMOS mirror's output sat 0.33 V above its input, and at L = 1 um its gain was 1.37 at
fast. m4pr now returns into ``bn``.

The 20/1 p pass device passed 7.6 nA at fast with 3 mV of gate drive, all that the p half drew,
so the p rail was set by leakage. mpp is 40/4.

The first common-gate devices were sized for fast and left both feeds in their linear region at
slow, with 25 mV and 14 mV across them, so each replica current was the difference of a triode
current and a sink in a ratio of about 2. Forty samples at slow then missed f0 (14 below 1750 Hz)
and gain (-7.89 dB): in single samples a half switched off at vcm. The feeds now keep their
saturation at slow and the sinks take a seventh of the feed.

The integrating capacitors of 0.45 pF held each rail's integrator wound up for most of a period at
slow once the rail had left regulation, and the follower's error then swung from +13 to -14 mV over
the period (6.5% THD in range A). 7 um and 3 um units, the wind-up diodes and 1.8 pF of Miller
capacitance give 2.24%.

The first ``stb`` flag for a held rail read a variable whose name was built in braces, which
ngspice expands before the braces, and the run stopped at every corner. Two named flags replace it,
and a rail counts as held only with a loop gain above 2 at 10 Hz (the wind-up diodes leave 2.3 to
7; a threshold of 5 read the regulating rails at fast as absent). A message starting with "error"
also voids the run in signoff, so the case without a held rail prints a note and 0 deg.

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
and 53.4 deg with both, while 3 Mohm more resistor fell to 23 deg and no resistor to 14 deg. That
conveyor took two 23.5 um units (2.2 pF) and a 300 um resistor, 54.4 deg at fast and 59.1 deg at
tt on the extracted cell (``stb``). The same loss of about 14 deg at fast is to be expected from
the layout of the present conveyor.

The repaired conveyor as first settled (1.8 pF, 25 nA of quiescent current, 5/1 followers over
0.42/2 sinks) kept 59.5 deg at fast and 76 deg at slow in the input conveyor's x loop on the
schematic, but 31.3 deg at fast and 43.6 deg at slow once drawn and extracted (``stb``, and a
scratch copy of its deck that opens loop 1 alone at vcm in range A). At fast the added well
junctions alone took 13 deg (44.1 deg without them), the rest the wiring on ``a`` and ``x``. At
slow the loop gain showed a resonance near 60 kHz, the follower of the level-shifted mirror,
whose 0.42 um sink left its source too slow to drive the mirror gates. Scratch runs of the same
deck on extractions of trial netlists gave, at fast and slow: 2.2 pF alone 41.5 deg at fast,
twice the quiescent current with 2.2 pF 54.7 and 16.4 deg (the higher crossing at slow met the
resonance), and with the followers and sinks also four times wider 66.8 and 78.6 deg. Twice the
quiescent current moved node ``a`` far enough to unbalance the mirrors into it, and ``ccii_op``
read a follower error of 1.2% at slow, so the sense current is 1.5 times the old one (7.5 nA, for
30 nA of quiescent current against 25 nA): 62.3 deg at fast
and 75.1 deg at slow in the scratch deck, and a largest error of 0.69% over the first thirteen
steps of ``ccii_op`` at slow. Figures of the final cell are in the table above.

The first bias loop charged ``cq`` from 1 nA into 3 pF, so at slow the output stage stayed off for
2 ms after power-up. Tying the capacitor to vdd makes ``cq`` start high.

A replica-to-main mismatch of the battery currents moved the quiescent current of single
mismatch samples from 3 to 36 nA with 10 to 20 um2 battery devices. The battery devices are now
100 to 320 um2 and long, which gives 16 to 41 nA over 40 samples at slow. A sense device with a
different length from m6r moved the quiescent current by a factor of two, so m6s keeps m6r's
length.

In the previous conveyor, whose replica drain was the pass gate, the PMOS pass device could not
be turned off at fast, and the PMOS half drew 390 nA with ``y`` at vcm - 105 mV until a 20 nA
source was put in series. The folded regulator drives the pass gate from its own node, and the
source is gone.

The power-up transient once settled on a false state drawing milliamps. The bias tree's link from
``iref`` to ``vbn`` was a 1 um res_xhigh_po, whose body model turns negative with a few volts
across it. It is plain poly now.
