Conveyor layout
===============

Floorplan
---------

The cell ``ccii`` is drawn by ``layout/ccii.tcl`` from the kit's Magic device generators.
``make layout`` runs it and writes ``build/layout/ccii.mag``, one subcell a piece and
``build/layout/ccii.gds``. Two rows of pieces face a routing channel. The upper row holds the
DTMOS NMOS devices over one deep n-well, with the regulator capacitors crn and crp at its left end
and seven MIM units at its right end. The lower row is mirrored so that its pins also face the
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
40 um in series, so both ends face the channel (68 segments of 39.71 um for rs and rsr, 6 of
33.33 um for rz).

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

The drawn size of every well is written by ``make layout`` to ``build/layout/ccii_wells.txt``. For
the sizes in ``cells/ccii.spice`` at this revision they are as follows. The card column is the
junction capacitance at zero bias of the kit's diode cards (pw2dn, 0.3824 fF/um2 and
0.3743 fF/um; pd2nw, 0.09 fF/um2 and 0.582 fF/um). The Magic column is what the extraction gives
for the same well (0.12 fF/um2 of area, no sidewall, from the kit's Magic technology file).

+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| device | well   | pieces | piece, um      | area, um2 | perimeter, um | card, fF | Magic, fF |
+========+========+========+================+===========+===============+==========+===========+
| mpn    | p-well | 1      | 3.560 x 4.395  | 15.7      | 15.9          | 11.9     | 1.9       |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| mrn    | p-well | 1      | 6.850 x 7.395  | 50.7      | 28.5          | 30.0     | 6.1       |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| m1n    | p-well | 2      | 13.720 x 7.395 | 202.9     | 84.5          | 109.2    | 24.4      |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| m2n    | p-well | 2      | 13.720 x 7.395 | 202.9     | 84.5          | 109.2    | 24.4      |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| mdn    | p-well | 1      | 4.560 x 7.395  | 33.7      | 23.9          | 21.8     | 4.0       |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| mdnr   | p-well | 1      | 4.560 x 7.395  | 33.7      | 23.9          | 21.8     | 4.0       |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| mk     | p-well | 2      | 4.560 x 4.895  | 44.6      | 37.8          | 31.2     | 5.4       |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| mkm    | p-well | 2      | 4.560 x 4.895  | 44.6      | 37.8          | 31.2     | 5.4       |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| m3p    | p-well | 2      | 4.560 x 4.895  | 44.6      | 37.8          | 31.2     | 5.4       |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| m4p    | p-well | 2      | 4.560 x 4.895  | 44.6      | 37.8          | 31.2     | 5.4       |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| m3pr   | p-well | 2      | 4.560 x 4.895  | 44.6      | 37.8          | 31.2     | 5.4       |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| m4pr   | p-well | 2      | 4.560 x 4.895  | 44.6      | 37.8          | 31.2     | 5.4       |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| m6r    | p-well | 1      | 11.430 x 7.395 | 84.5      | 37.6          | 46.4     | 10.1      |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| m6     | p-well | 2      | 6.850 x 7.395  | 101.3     | 57.0          | 60.1     | 12.2      |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| m8     | p-well | 2      | 6.850 x 7.395  | 101.3     | 57.0          | 60.1     | 12.2      |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| ipa    | p-well | 1      | 19.430 x 7.395 | 143.7     | 53.6          | 75.0     | 17.2      |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| ipar   | p-well | 1      | 19.430 x 7.395 | 143.7     | 53.6          | 75.0     | 17.2      |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| nb     | p-well | 1      | 19.430 x 7.395 | 143.7     | 53.6          | 75.0     | 17.2      |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| m6s    | p-well | 1      | 10.850 x 6.395 | 69.4      | 34.5          | 39.4     | 8.3       |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| irn    | n-well | 1      | 9.960 x 3.140  | 31.3      | 26.2          | 18.1     | 3.8       |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| lim    | n-well | 1      | 6.250 x 5.040  | 31.5      | 22.6          | 16.0     | 3.8       |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| mpp    | n-well | 1      | 4.250 x 5.840  | 24.8      | 20.2          | 14.0     | 3.0       |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| mrp    | n-well | 1      | 6.250 x 6.840  | 42.8      | 26.2          | 19.1     | 5.1       |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| m1p    | n-well | 2      | 13.120 x 6.840 | 179.5     | 79.8          | 62.6     | 21.5      |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| m2p    | n-well | 2      | 13.120 x 6.840 | 179.5     | 79.8          | 62.6     | 21.5      |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| m3n    | n-well | 2      | 3.960 x 3.090  | 24.5      | 28.2          | 18.6     | 2.9       |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| m4n    | n-well | 2      | 3.960 x 3.090  | 24.5      | 28.2          | 18.6     | 2.9       |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| m3nr   | n-well | 2      | 3.960 x 3.090  | 24.5      | 28.2          | 18.6     | 2.9       |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| m4nr   | n-well | 2      | 3.960 x 3.090  | 24.5      | 28.2          | 18.6     | 2.9       |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| mh     | n-well | 2      | 3.960 x 3.090  | 24.5      | 28.2          | 18.6     | 2.9       |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| mhm    | n-well | 2      | 3.960 x 3.090  | 24.5      | 28.2          | 18.6     | 2.9       |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| m5r    | n-well | 1      | 6.250 x 5.840  | 36.5      | 24.2          | 17.4     | 4.4       |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| m5     | n-well | 2      | 3.960 x 5.840  | 46.3      | 39.2          | 27.0     | 5.6       |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| m7     | n-well | 2      | 3.960 x 5.840  | 46.3      | 39.2          | 27.0     | 5.6       |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| ipb    | n-well | 1      | 14.540 x 6.110 | 88.8      | 41.3          | 32.0     | 10.7      |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| ipbr   | n-well | 1      | 14.540 x 6.110 | 88.8      | 41.3          | 32.0     | 10.7      |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| ipc    | n-well | 1      | 14.540 x 6.110 | 88.8      | 41.3          | 32.0     | 10.7      |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| ina    | n-well | 1      | 18.830 x 6.840 | 128.8     | 51.3          | 41.5     | 15.5      |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| inar   | n-well | 1      | 18.830 x 6.840 | 128.8     | 51.3          | 41.5     | 15.5      |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| mqd    | n-well | 1      | 18.830 x 6.840 | 128.8     | 51.3          | 41.5     | 15.5      |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+
| iqs    | n-well | 1      | 9.960 x 6.740  | 67.1      | 33.4          | 25.5     | 8.1       |
+--------+--------+--------+----------------+-----------+---------------+----------+-----------+

Well capacitance
----------------

Magic extracts a well as an area capacitance of 0.12 fF/um2 to the deep n-well or to the
substrate, with no sidewall term and no dependence on bias. It therefore gives 16 to 23% of the
card's zero-bias value on the p-wells and 16 to 37% on the n-wells. The well junctions are
not devices in the extracted netlist, so the extracted conveyor carries less capacitance on its
DTMOS gates than the schematic did. The schematic's junction lines (``xw_*``) were removed for LVS,
as described below, and their last values are kept here for comparison.

+------+----------------------+-------------------+-------------------+-----------------------+
| node | xw_* lines, card, fF | drawn wells,      | drawn wells,      | all extracted         |
|      |                      | card, fF          | Magic, fF         | capacitance, fF       |
+======+======================+===================+===================+=======================+
| a    | 124.6                | 120.1             | 24.3              | 347.0                 |
+------+----------------------+-------------------+-------------------+-----------------------+
| g5   | 43.9                 | 54.0              | 11.1              | 255.0                 |
+------+----------------------+-------------------+-------------------+-----------------------+
| y    | 292.7                | 221.0             | 57.1              | 120.3                 |
+------+----------------------+-------------------+-------------------+-----------------------+
| xf   | 231.9                | 171.8             | 45.9              | 100.3                 |
+------+----------------------+-------------------+-------------------+-----------------------+

The last column is the sum of every capacitor on the node in ``build/extracted/ccii.spice``
(``signoff extract signoff/ccii.toml ccii``), wells and wiring, to the rails and to other nets.
On ``a`` and ``g5`` it includes 152 fF between the two nodes, which Magic extracts from metal4 over
metal3 inside the two cs units in parallel with the MIM devices (64 fF for each 27 um unit).
The wells of the pair are smaller than the schematic's estimate of (w + 2) by (l + 3) um a device,
because each piece is folded into 5 um fingers.

The x-loop margin of ``benches/ccii_loop.sp`` with the schematic as it was, and with the extracted
conveyor, is below (``signoff sim signoff/ccii.toml ccii_loop --corner CORNER --samples 0``, with
``--schematic`` for the first column). The extracted conveyor gains up to 6 deg, mostly from the
smaller well capacitance.

+--------+----------------------------------+----------------------------+
| corner | schematic with xw_* lines, deg   | extracted, deg             |
+========+==================================+============================+
| tt     | 72.5 to 77.3                     | 77.5 to 81.1               |
+--------+----------------------------------+----------------------------+
| slow   | 79.9 to 84.7                     | 82.7 to 87.1               |
+--------+----------------------------------+----------------------------+
| fast   | 66.8 to 83.1                     | 72.6 to 87.9               |
+--------+----------------------------------+----------------------------+

Note that the extracted netlist gives rs, rsr and rz their drawn lengths, so the corners'
``xhigh_tcf`` no longer scales them. At slow they are 6.7% lower and at fast 10% higher than in
the schematic runs.

Checks
------

+-----------------------------------------------+------------------------------------------------+
| item                                          | result                                         |
+===============================================+================================================+
| cell size (``make layout``)                   | 619.13 um by 87.97 um, 12 tracks               |
+-----------------------------------------------+------------------------------------------------+
| area (``signoff run signoff/ccii.toml``)      | 54592 um2                                      |
+-----------------------------------------------+------------------------------------------------+
| DRC, KLayout deck and Magic full rules        | no violation                                   |
+-----------------------------------------------+------------------------------------------------+
| LVS                                           | 63 devices and 14 ports match                  |
+-----------------------------------------------+------------------------------------------------+
| extracted wiring capacitance                  | 2744 fF                                        |
+-----------------------------------------------+------------------------------------------------+
| planted fault ``m5_well_on_vdd``              | caught by LVS                                  |
+-----------------------------------------------+------------------------------------------------+

LVS compares the layout with ``cells/ccii.spice`` and ``layout/ccii_lvs.spice``. The second file
sets ``xhigh_tcf`` to 1, because signoff must evaluate the resistor lengths and the resistors are
drawn at their nominal length. The well junction lines ``xw_*`` and the wire loads ``xwa`` and
``xwx`` were removed from ``cells/ccii.spice``, because Magic extracts neither and LVS refused them
(``cap_mim_m3_1: 5 in the layout, 7 in the schematic``, and no diode in the layout against 10
pd2nw and 11 pw2dn in the schematic). Note that ``signoff/pocalis.toml`` still simulates the
schematic conveyor, which now lacks both.

The planted fault ``tests/faults/m5_well_on_vdd.patch`` ties the n-well of m5 to vdd instead of
g5, and LVS finds the extra body on vdd and the missing one on g5.

The row ``ccii_pm`` runs ``benches/ccii_loop.sp``, whose bias tree, resistor network and capacitor
bank have no layout. signoff therefore counts the row as judged on the schematic, although the
conveyor in it is the extracted one, and the row stays on ``signoff/pending``.
