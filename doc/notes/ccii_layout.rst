Conveyor layout
===============

Floorplan
---------

The cell ``ccii`` is drawn by ``layout/ccii.tcl`` from the kit's Magic device generators.
``make layout`` runs it and writes ``build/layout/ccii.mag``, one subcell a piece and
``build/layout/ccii.gds``. Two rows of pieces face a routing channel. The upper row holds the
DTMOS NMOS devices over one deep n-well, with the regulator capacitors crn and crp at its left end
and eight MIM units at its right end. The lower row is mirrored so that its pins also face the
channel, and it holds the PMOS devices, the six NMOS devices whose body is vss, the three
res_xhigh_po resistors and the last four MIM units.

.. image:: ../ccii_layout.png

Every net has its own metal3 track in the channel, and nets whose pins do not overlap share a
track. vdd runs along the upper edge of the channel and vss along the lower edge, both as 1 um
rails across the whole cell. Pins of the upper row reach their tracks on metal2 and pins of the
lower row on metal4, so no two straps can collide. Each source and drain stripe of a transistor
has its own strap, and the fingers and pieces of a device are joined on their tracks.

The script takes every size and every net from ``cells/ccii.spice``, so a change of W, L or
capacitor size needs only ``make layout``. The two row lists at the top of the script give the
order of the pieces, and a device named n times there is drawn as n equal pieces. Adding or
removing a device, such as a MIM unit, needs its entry in a row, and the script stops on a device
that is placed but not in the schematic, or the reverse. Transistor fingers are at most 5 um wide
and are kept on a 10 nm width. Resistors are drawn as an even number of segments of at most
40 um in series, so both ends face the channel (68 segments of 39.71 um for rs and rsr, 8 of
37.5 um for rz).

Matching
--------

+--------------------------------+-------------------------------+------+
| group                          | order in the row              | row  |
+================================+===============================+======+
| n pair and its replica         | mpn mrn m1n m2n m2n m1n       | top  |
+--------------------------------+-------------------------------+------+
| p pair and its replica         | mrp m1p m2p m2p m1p           | lower|
+--------------------------------+-------------------------------+------+
| n pair loads                   | m3n m4n m4n m3n,              | lower|
|                                | m3nr m4nr m4nr m3nr           |      |
+--------------------------------+-------------------------------+------+
| n pair load mirror             | mk mkm mkm mk                 | top  |
+--------------------------------+-------------------------------+------+
| p pair loads                   | m3p m4p m4p m3p,              | top  |
|                                | m3pr m4pr m4pr m3pr           |      |
+--------------------------------+-------------------------------+------+
| p pair load mirror             | mh mhm mhm mh                 | lower|
+--------------------------------+-------------------------------+------+
| output sinks and replica       | m6r m6 m8 m8 m6               | top  |
+--------------------------------+-------------------------------+------+
| output sources and replica     | m5r m5 m7 m7 m5               | lower|
+--------------------------------+-------------------------------+------+
| battery currents               | ipb ipbr ipc, ina inar mqd,   | lower|
|                                | inb inbr mq                   |      |
+--------------------------------+-------------------------------+------+
| battery currents               | ipa ipar nb                   | top  |
+--------------------------------+-------------------------------+------+

Each device of a common-centroid pair is split into two pieces of half its width, each in its
own well tied to that device's gate. The level-shift followers mdn and mdnr and the sinks isn and
isnr sit side by side in their rows. The three devices of each battery set have the same size and
orientation and sit next to each other.

Wells
-----

Every DTMOS NMOS piece sits in its own p-well, a hole in the n-well that covers the deep n-well.
A hole is the piece's tap ring grown by 0.3 um, holes are 1.5 um apart, and the deep n-well
reaches 1.03 um beyond the holes and 0.4 um under the n-well edge. The deep n-well is
264.4 um by 9.46 um. An n-tap strip along the lower side of its ring connects it to vdd. The tap
ring of each DTMOS piece is joined to its gate bar, so the p-well follows the gate. Every PMOS
piece has the n-well of its generator, 1.3 um from the next one, with its tap ring joined to its
gate. This includes the unit sources on ``vbp``. The six NMOS devices whose body is vss have
their tap rings joined to their sources, and they are the substrate's only ties. The resistors and
capacitors have no ring, and the body of each resistor is the substrate.

The drawn size of every well is written by ``make layout`` to ``build/layout/ccii_wells.txt``.
For the sizes in ``cells/ccii.spice`` at this revision the 61 wells add up as below, by the net
that each one follows. The card column is the junction capacitance at zero bias of the kit's
cards (pw2dn, 0.3824 fF/um2 and 0.3743 fF/um; ps2nw, 0.09 fF/um2 and 0.582 fF/um). The Magic
column is what the extraction gives for the same wells (0.12 fF/um2 of area to the deep n-well or
to the substrate, no sidewall and no dependence on bias, from the kit's Magic technology file),
and the added column is the difference, which ``layout/wells.tcl`` adds.

+--------+-----------------+-------+-----------+----------+-----------+-----------+-------------------+
| net    | well, to        | wells | area, um2 | card, fF | Magic, fF | added, fF | devices           |
+========+=================+=======+===========+==========+===========+===========+===================+
| nb     | p-well, vdd     | 3     | 1521.7    | 752.5    | 182.6     | 569.9     | ipa ipar nb       |
+--------+-----------------+-------+-----------+----------+-----------+-----------+-------------------+
| qp     | n-well, vss     | 3     | 1395.2    | 387.0    | 167.4     | 219.5     | ina inar mqd      |
+--------+-----------------+-------+-----------+----------+-----------+-----------+-------------------+
| vbp    | n-well, vss     | 6     | 1072.3    | 345.3    | 128.7     | 216.6     | ipb ipbr ipc iqs  |
|        |                 |       |           |          |           |           | irn lim           |
+--------+-----------------+-------+-----------+----------+-----------+-----------+-------------------+
| a      | p-well, vdd     | 4     | 355.3     | 194.1    | 42.6      | 151.5     | m6 m8             |
+--------+-----------------+-------+-----------+----------+-----------+-----------+-------------------+
| y      | p-well, vdd     | 3     | 253.6     | 139.2    | 30.4      | 108.8     | m2n mrn           |
+--------+-----------------+-------+-----------+----------+-----------+-----------+-------------------+
| ar     | p-well, vdd     | 2     | 210.5     | 113.2    | 25.3      | 87.9      | m6r m6s           |
+--------+-----------------+-------+-----------+----------+-----------+-----------+-------------------+
| xf     | p-well, vdd     | 2     | 202.9     | 109.2    | 24.4      | 84.9      | m1n               |
+--------+-----------------+-------+-----------+----------+-----------+-----------+-------------------+
| g5     | n-well, vss     | 4     | 237.0     | 96.0     | 28.4      | 67.6      | m5 m7             |
+--------+-----------------+-------+-----------+----------+-----------+-----------+-------------------+
| y      | n-well, vss     | 3     | 222.2     | 81.7     | 26.7      | 55.1      | m2p mrp           |
+--------+-----------------+-------+-----------+----------+-----------+-----------+-------------------+
| xf     | n-well, vss     | 2     | 179.5     | 62.6     | 21.5      | 41.1      | m1p               |
+--------+-----------------+-------+-----------+----------+-----------+-----------+-------------------+
| k      | p-well, vdd     | 4     | 89.3      | 62.5     | 10.7      | 51.7      | mk mkm            |
+--------+-----------------+-------+-----------+----------+-----------+-----------+-------------------+
| bp     | p-well, vdd     | 4     | 89.3      | 62.5     | 10.7      | 51.7      | m3p m4p           |
+--------+-----------------+-------+-----------+----------+-----------+-----------+-------------------+
| bpr    | p-well, vdd     | 4     | 89.3      | 62.5     | 10.7      | 51.7      | m3pr m4pr         |
+--------+-----------------+-------+-----------+----------+-----------+-----------+-------------------+
| g5r    | n-well, vss     | 1     | 110.0     | 38.6     | 13.2      | 25.4      | m5r               |
+--------+-----------------+-------+-----------+----------+-----------+-----------+-------------------+
| gbn    | n-well, vss     | 4     | 49.0      | 37.2     | 5.9       | 31.4      | m3n m4n           |
+--------+-----------------+-------+-----------+----------+-----------+-----------+-------------------+
| gbnr   | n-well, vss     | 4     | 49.0      | 37.2     | 5.9       | 31.4      | m3nr m4nr         |
+--------+-----------------+-------+-----------+----------+-----------+-----------+-------------------+
| h      | n-well, vss     | 4     | 49.0      | 37.2     | 5.9       | 31.4      | mh mhm            |
+--------+-----------------+-------+-----------+----------+-----------+-----------+-------------------+
| bn     | p-well, vdd     | 1     | 33.7      | 21.8     | 4.0       | 17.8      | mdn               |
+--------+-----------------+-------+-----------+----------+-----------+-----------+-------------------+
| bnr    | p-well, vdd     | 1     | 33.7      | 21.8     | 4.0       | 17.8      | mdnr              |
+--------+-----------------+-------+-----------+----------+-----------+-----------+-------------------+
| rgfp   | n-well, vss     | 1     | 24.8      | 14.0     | 3.0       | 11.0      | mpp               |
+--------+-----------------+-------+-----------+----------+-----------+-----------+-------------------+
| rgfn   | p-well, vdd     | 1     | 15.7      | 11.9     | 1.9       | 10.1      | mpn               |
+--------+-----------------+-------+-----------+----------+-----------+-----------+-------------------+
| total  |                 | 61    | 6282.7    | 2688.2   | 753.9     | 1934.3    |                   |
+--------+-----------------+-------+-----------+----------+-----------+-----------+-------------------+

The table sums ``build/layout/ccii_wells.txt`` and the ``Cwell_*`` lines of
``build/extracted_own/ccii.spice`` after ``make extracted`` at this revision. The wells of the pair
are smaller than the (w + 2) by (l + 3) um a device that the first schematic estimated, because
each piece is folded into 5 um fingers.

The extracted netlist
---------------------

``make extracted`` draws the cell, runs ``signoff extract signoff/ccii.toml ccii`` with the
project's own netlist switched off (``-D own_extraction=``), which writes Magic's netlist to
``build/extracted/ccii.spice``, and then ``layout/wells.tcl``, which writes
``build/extracted_own/ccii.spice``. That file is the ``extracted`` netlist of the conveyor in both
configurations, so every row of ``signoff/pocalis.toml`` and ``signoff/ccii.toml`` simulates it.
signoff's pex check matches it against the schematic and finds at least Magic's capacitance in it.
The script changes two things:

- Each drawn well gets one capacitor from its net to vdd (p-well) or vss (n-well) with the added
  value above, so the well carries the card's zero-bias capacitance. A junction reverse-biased by
  0.2 to 0.5 V has 10 to 20% less, so the capacitor is the larger load. They are capacitors because
  the kit's junction diodes are devices to the match: Magic extracts no diode from a well, LVS
  refused the first schematic's junction lines (no diode in the layout against 11 pw2dn in the
  schematic), and the match of an own netlist refuses one with pw2dn and ps2nw diodes against a
  schematic without them. The junctions' leakage, a few pA at 70 C, is
  left out.
- The res_xhigh_po segments are drawn at their nominal length, and the schematic scales its
  lengths by the instance parameter ``tcf``, which each instance sets to the corner's
  ``xhigh_tcf`` (doc/notes/rnet.rst). The script adds ``tcf=1`` to the ``.subckt`` line and scales
  each segment's length by it. Magic's netlist alone would give rs, rsr and rz 6.7% less at slow and
  10% more at fast than the schematic.

The capacitance of the nodes of the x loop in ``build/extracted_own/ccii.spice``, all capacitors
on the net, wells and wiring, to the rails and to other nets:

+------+----------+---------------------------------------------------------------------------+
| node | total, fF| of which                                                                  |
+======+==========+===========================================================================+
| a    | 653      | 152 fF added well junction, 131 fF to g5 from metal4 over metal3 inside  |
|      |          | the two cs units (in parallel with their 1.46 pF)                         |
+------+----------+---------------------------------------------------------------------------+
| g5   | 456      | 68 fF added well junction and the same 131 fF to a                        |
+------+----------+---------------------------------------------------------------------------+
| y    | 284      | 164 fF added well junction                                                |
+------+----------+---------------------------------------------------------------------------+
| xf   | 226      | 126 fF added well junction                                                |
+------+----------+---------------------------------------------------------------------------+
| x    | 184      | wiring, m5 and m6 drains                                                  |
+------+----------+---------------------------------------------------------------------------+

The sums leave out the MIM and transistor devices themselves, whose capacitance is in their
models.

Checks
------

From ``make extracted`` and ``signoff run signoff/ccii.toml`` at this revision:

+-----------------------------------------------+------------------------------------------------+
| item                                          | result                                         |
+===============================================+================================================+
| cell size (``make layout``)                   | 1064.08 um by 86.97 um, 12 tracks              |
+-----------------------------------------------+------------------------------------------------+
| area (figure ccii.area_um2)                   | 92761 um2                                      |
+-----------------------------------------------+------------------------------------------------+
| DRC, KLayout deck and Magic full rules        | no violation                                   |
+-----------------------------------------------+------------------------------------------------+
| LVS                                           | 64 devices and 14 ports match                  |
+-----------------------------------------------+------------------------------------------------+
| capacitance of ``build/extracted_own``        | 6034 fF (figure ccii.wiring_fF), of which      |
|                                               | 1934 fF is the added well junction             |
+-----------------------------------------------+------------------------------------------------+
| ccii_pm, x-loop margin of the output          | 89.9 to 90.5 deg at tt, 93.1 to 98.3 at slow,  |
| conveyor with its channel loads               | 79.9 to 87.1 at fast (``ccii_pm/schematic``)   |
+-----------------------------------------------+------------------------------------------------+
| planted fault ``m5_well_on_vdd``              | caught by LVS                                  |
+-----------------------------------------------+------------------------------------------------+

LVS compares the layout with ``cells/ccii.spice``, whose res_xhigh_po lengths evaluate at the
``.subckt`` default ``tcf=1``, the drawn length. The schematic carries no well junctions and no
estimated wire loads, because Magic extracts neither as a device and LVS refused both (the first
drawn cut reported ``cap_mim_m3_1: 5 in the layout, 7 in the schematic`` for the wire loads). The
extraction carries the wells instead, as described above.

The planted fault ``tests/faults/m5_well_on_vdd.patch`` ties the n-well of m5 to vdd instead of
g5, and LVS finds the extra body on vdd and the missing one on g5.

The row ``ccii_pm`` runs ``benches/ccii_loop.sp``, whose bias tree, resistor network and capacitor
bank have no layout. signoff therefore counts the row as judged on the schematic, although the
conveyor in it is the extracted one, and the row stays on ``signoff/pending``.

Known limits
------------

The cell is 11 times longer than it is high, because every device sits in one of two rows along
a single channel of tracks. The three resistors take 121 um of the lower row's length, and the 14
MIM devices of the regulators, the battery, the bias loop and the Miller capacitor 373 um of the
two rows (measured on ``build/layout/ccii.gds`` with KLayout). A channel bank would fold the
rows; this cut keeps one channel so that no track crosses another device.
