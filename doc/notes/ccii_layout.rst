Conveyor layout
===============

Floorplan
---------

The cell ``ccii`` is drawn by ``layout/ccii.tcl`` from the kit's Magic device generators, with the
procedures that draw pieces and channels in ``layout/draw.tcl``. ``make layout`` runs it and writes
``build/layout/ccii.mag``, one subcell a piece, and ``build/layout/ccii.gds``. Four rows of pieces
face two routing channels, and the MIM units lie over the two rows of long devices.

+----------+---------------------------+------------------------------------------------------------------------+
| row      | pins face                 | contents                                                               |
+==========+===========================+========================================================================+
| battery  | the first channel, below  | the battery sets on nb, vbp and qp, and both pairs with their          |
|          |                           | replicas, with 20 um fingers; cq1 to cq8 over them                     |
+----------+---------------------------+------------------------------------------------------------------------+
| output   | the first channel, above  | the output stages and their replicas, the n pair loads and the k       |
|          |                           | mirror with their twins into z, m6s, iqs, mpn, isn and isnr            |
+----------+---------------------------+------------------------------------------------------------------------+
| input    | the second channel, below | the p pair loads with their twin, the replica loads of both pairs, the |
|          |                           | level-shift followers and the devices of the two regulators with their |
|          |                           | wind-up diodes cln and clp                                             |
+----------+---------------------------+------------------------------------------------------------------------+
| resistor | the second channel, above | rs, rsr and rz in a block, mpp and the battery set on cqf; cs1, cs2,   |
|          |                           | cm1, cm2, crn and crp over them                                        |
+----------+---------------------------+------------------------------------------------------------------------+

The output and input rows sit back to back between the channels. The p-well pieces of the
battery, output and input rows come first in their rows, at the left end, over one deep n-well.

.. image:: ../ccii_layout.png

The plot is drawn by ``make layout-png`` from ``build/layout/ccii.gds``.

Every net of a channel has its own metal3 track, and nets whose pins do not overlap share a track
(left-edge packing). vdd runs along the upper edge of each channel and vss along the lower edge,
both as 1 um rails across the whole cell. Pins of a row above a channel reach their tracks on
metal2, and pins of a row below it on metal4, changing layer on two staggered lines because their
metal3 landings are wider than the closest pin pitch. Each source and drain stripe of a transistor
has its own strap, and the fingers and pieces of a device are joined on their tracks. A net that
has pins on both channels crosses the output and input rows on one metal4 feedthrough, placed
inside the net's extent on both channels where possible and at least 0.8 um from every metal4
strap that rises from the output and resistor rows.

The kit's MIM is the metal3 bottom plate and the cap layer, contacted from metal4. The rows under
the MIM units hold only diffusion, poly, li, metal1 and metal2, and no metal3 or metal4 of the
routing runs under a unit. Each unit brings both plates out on metal4 tabs towards the channel and
is moved along its row until its tabs are at least 1 um from every pin of the row below. The
bottom plate of cq1 to cq8 is vdd, and that of crn and crp is vss, so these units also screen the
devices under them.

The script takes every size and every net from ``cells/ccii.spice``, so a change of W, L or a
capacitor size needs only ``make layout``. The lists at the top of the script give the order of
the pieces in each row and the MIM units over the battery and resistor rows. A transistor named n
times is drawn as n pieces of equal width, a resistor named n times as n pieces in series, joined
on a track of their own. Adding or removing a device needs its entry in a list, and the script
stops on a device that is placed but not in the schematic, or the reverse, and on a p-well piece
placed after another kind in its row or in the resistor row. Fingers are at most 20 um wide in the
battery and resistor rows and 5 um in the output and input rows, kept on a 10 nm width. A resistor
piece is an even number of segments of at most 25 um, so both ends face the channel: rs and rsr are
two pieces each of 54 segments of 25 um, rz 8 segments of 22.5 um, and every resistor piece is
29.6 um tall, the height of a 27 um MIM unit. A finger may pass its row's maximum by 5%, so that
m4pr (20.4 um) keeps the finger count of its diode m3pr (20 um). A transistor whose body is
neither its gate nor its source (cgp, body on vss) gets a pin of its own on the lower side of its
tap ring.

For the 71 devices of ``cells/ccii.spice``, ``make layout`` prints the cell as 285.75 um by
104.72 um with 19 and 14 tracks, and ``signoff run signoff/ccii.toml`` gives 29949 um2 (figure
ccii.area_um2). Before the mirror followers mdn and mdnr were widened from 5 um to 20 um,
the cell was 273.02 um wide (28233 um2), and its rows were 271.3 um (battery), 268.0 um (output),
236.8 um (input) and 271.2 um (resistor) long; the rows were not measured again after that
change. On that version the bounding boxes of the pieces, measured with KLayout on
``build/layout/ccii.gds``, added up to 8045 um2 of transistors, 5659 um2 of resistors and 9647 um2 of
MIM units.

Matching
--------

+--------------------------------+-------------------------------+----------+
| group                          | order in the row              | row      |
+================================+===============================+==========+
| n pair and its replica         | m1n m2n mrn m2n m1n           | battery  |
+--------------------------------+-------------------------------+----------+
| p pair and its replica         | m1p m2p mrp m2p m1p           | battery  |
+--------------------------------+-------------------------------+----------+
| n pair loads and twin          | m3n m4n m4nz m4nz m4n m3n     | output   |
+--------------------------------+-------------------------------+----------+
| n pair replica loads           | m3nr m4nr m4nr m3nr           | input    |
+--------------------------------+-------------------------------+----------+
| n pair load mirror and twin    | mk mkm mkmz mkmz mkm mk       | output   |
+--------------------------------+-------------------------------+----------+
| p pair loads and twin          | m3p m4p m4pz m4pz m4p m3p     | input    |
+--------------------------------+-------------------------------+----------+
| p pair replica loads           | m3pr m4pr m4pr m3pr           | input    |
+--------------------------------+-------------------------------+----------+
| output sinks and replica       | m6 m8 m6r m8 m6               | output   |
+--------------------------------+-------------------------------+----------+
| output sources and replica     | m5 m7 m5r m7 m5               | output   |
+--------------------------------+-------------------------------+----------+
| battery set on nb              | ipa ipar nb nb ipar ipa       | battery  |
+--------------------------------+-------------------------------+----------+
| battery set on vbp             | ipb ipbr ipc ipc ipbr ipb     | battery  |
+--------------------------------+-------------------------------+----------+
| battery set on qp              | ina inar mqd mqd inar ina     | battery  |
+--------------------------------+-------------------------------+----------+
| battery set on cqf             | inb inbr mq mq inbr inb       | resistor |
+--------------------------------+-------------------------------+----------+
| battery resistors              | rs rsr rsr rs                 | resistor |
+--------------------------------+-------------------------------+----------+

Every group is common-centroid along its row. A device named twice is split into two pieces of
half its width, each DTMOS piece in its own well tied to that device's gate, and the single pieces
of the replicas mrn, mrp, m6r and m5r sit on their group's centre. The twins m4nz, mkmz and m4pz,
which copy the mirror outputs into z, are split and interleaved with the outputs that they copy.
In each battery set the main battery device, its replica and the return mirror share one
centroid, and rs and rsr are each two pieces in series on either side of the centre. The
level-shift followers mdn and mdnr and the sinks isn and isnr sit side by side in their rows.

Wells
-----

Every DTMOS NMOS piece sits in its own p-well, a hole in the n-well that covers the deep n-well. A
hole is the piece's tap ring grown by 0.3 um. Pieces in a row are 1.5 um apart and the output and
input rows 2 um apart, so neighbouring holes are 0.9 um and 1.4 um apart. The deep n-well is one
L-shaped area that reaches 1.03 um beyond the holes and 0.4 um under the n-well edge. It is 135.05
um by 18.34 um under the p-well pieces of the output and input rows, with a part 96.13 um by 38.09
um above that, across the first channel and under the battery set on nb and the n pair in the
battery row (6138 um2 in all, measured with KLayout on ``build/layout/ccii.gds``). Every piece
outside it is at least 4.6 um from its edge, for the kit's 4.5 um between a deep n-well and another
n-well. An n-tap strip in the first channel, along the upper edge of the lower part, connects it to
vdd. The tap ring of each DTMOS piece is joined to its gate bar, so the p-well follows the gate.

Every PMOS piece has the n-well of its generator, 1.3 um from the next one, with its tap ring
joined to its gate. This includes the unit sources on ``vbp`` and the leakage device lkn, whose
gate, source and n-well are vdd. The NMOS devices whose body and source are vss (irp, isn, isnr,
isn_r, inb, inbr, mq) have their tap rings joined to their sources, cgp's ring reaches the vss rail
through its body pin, and these eight rings are the substrate's only ties. The resistors and
capacitors have no ring, and the body of each resistor is the substrate.

The drawn size of every well is written by ``make layout`` to ``build/layout/ccii_wells.txt``. For
the netlist above the 76 wells add up as below, by the net that each one follows. The card column
is the junction capacitance at zero bias of the kit's cards at ss, where it is largest (pw2dn of the
combined models, 0.4631 fF/um2 and 0.4533 fF/um; ps2nw, 0.1023 fF/um2 and 0.6056 fF/um). The Magic column is what the extraction gives for the same
wells (0.12 fF/um2 of area to the deep n-well or to the substrate, no sidewall and no dependence on
bias, from the kit's Magic technology file), and the added column is the difference, which
``layout/wells.tcl`` adds.

+-------+-------------+-------+-----------+----------+-----------+-----------+---------------------+
| net   | well, to    | wells | area, um2 | card, fF | Magic, fF | added, fF | devices             |
+=======+=============+=======+===========+==========+===========+===========+=====================+
| nb    | p-well, vdd | 6     | 1418.6    | 836.2    | 170.2     | 666.0     | ipa ipar nb         |
+-------+-------------+-------+-----------+----------+-----------+-----------+---------------------+
| bp    | p-well, vdd | 6     | 481.1     | 322.0    | 57.7      | 264.3     | m3p m4p m4pz        |
+-------+-------------+-------+-----------+----------+-----------+-----------+---------------------+
| vbp   | n-well, vss | 10    | 1062.7    | 366.1    | 127.5     | 238.6     | cgn ipb ipbr ipc    |
|       |             |       |           |          |           |           | iqs irn isp_r       |
+-------+-------------+-------+-----------+----------+-----------+-----------+---------------------+
| qp    | n-well, vss | 6     | 1305.2    | 364.6    | 156.6     | 208.0     | ina inar mqd        |
+-------+-------------+-------+-----------+----------+-----------+-----------+---------------------+
| a     | p-well, vdd | 4     | 358.8     | 237.0    | 43.1      | 193.9     | m6 m8               |
+-------+-------------+-------+-----------+----------+-----------+-----------+---------------------+
| bpr   | p-well, vdd | 4     | 322.9     | 215.9    | 38.7      | 177.1     | m3pr m4pr           |
+-------+-------------+-------+-----------+----------+-----------+-----------+---------------------+
| y     | p-well, vdd | 3     | 246.3     | 180.1    | 29.6      | 150.6     | m2n mrn             |
+-------+-------------+-------+-----------+----------+-----------+-----------+---------------------+
| ar    | p-well, vdd | 2     | 210.4     | 137.0    | 25.2      | 111.7     | m6r m6s             |
+-------+-------------+-------+-----------+----------+-----------+-----------+---------------------+
| xf    | p-well, vdd | 2     | 177.4     | 125.2    | 21.3      | 103.9     | m1n                 |
+-------+-------------+-------+-----------+----------+-----------+-----------+---------------------+
| k     | p-well, vdd | 6     | 133.8     | 113.4    | 16.1      | 97.3      | mk mkm mkmz         |
+-------+-------------+-------+-----------+----------+-----------+-----------+---------------------+
| y     | n-well, vss | 3     | 352.8     | 128.1    | 42.3      | 85.7      | m2p mrp             |
+-------+-------------+-------+-----------+----------+-----------+-----------+---------------------+
| g5    | n-well, vss | 4     | 239.4     | 102.4    | 28.7      | 73.7      | m5 m7               |
+-------+-------------+-------+-----------+----------+-----------+-----------+---------------------+
| xf    | n-well, vss | 2     | 281.3     | 95.2     | 33.8      | 61.4      | m1p                 |
+-------+-------------+-------+-----------+----------+-----------+-----------+---------------------+
| gbn   | n-well, vss | 6     | 83.7      | 68.9     | 10.0      | 58.8      | m3n m4n m4nz        |
+-------+-------------+-------+-----------+----------+-----------+-----------+---------------------+
| gbnr  | n-well, vss | 4     | 55.8      | 45.9     | 6.7       | 39.2      | m3nr m4nr           |
+-------+-------------+-------+-----------+----------+-----------+-----------+---------------------+
| rgfp  | n-well, vss | 1     | 223.9     | 61.8     | 26.9      | 34.9      | mpp                 |
+-------+-------------+-------+-----------+----------+-----------+-----------+---------------------+
| rgfn  | p-well, vdd | 1     | 54.9      | 38.9     | 6.6       | 32.3      | mpn                 |
+-------+-------------+-------+-----------+----------+-----------+-----------+---------------------+
| bn    | p-well, vdd | 1     | 54.9      | 38.9     | 6.6       | 32.3      | mdn                 |
+-------+-------------+-------+-----------+----------+-----------+-----------+---------------------+
| bnr   | p-well, vdd | 1     | 54.9      | 38.9     | 6.6       | 32.3      | mdnr                |
+-------+-------------+-------+-----------+----------+-----------+-----------+---------------------+
| g5r   | n-well, vss | 1     | 110.0     | 41.1     | 13.2      | 27.9      | m5r                 |
+-------+-------------+-------+-----------+----------+-----------+-----------+---------------------+
| rgn   | p-well, vdd | 1     | 18.4      | 17.0     | 2.2       | 14.8      | cln                 |
+-------+-------------+-------+-----------+----------+-----------+-----------+---------------------+
| rgp   | n-well, vss | 1     | 22.5      | 17.1     | 2.7       | 14.4      | clp                 |
+-------+-------------+-------+-----------+----------+-----------+-----------+---------------------+
| vdd   | n-well, vss | 1     | 20.2      | 13.9     | 2.4       | 11.5      | lkn                 |
+-------+-------------+-------+-----------+----------+-----------+-----------+---------------------+
| total |             | 76    | 7290.0    | 3605.5   | 874.8     | 2730.7    |                     |
+-------+-------------+-------+-----------+----------+-----------+-----------+---------------------+

The table sums ``build/layout/ccii_wells.txt`` and the ``Cwell_*`` lines of
``build/extracted_own/ccii.spice`` after ``make extracted``. The battery devices and the pairs have
20 um fingers, so their wells are taller and narrower than with 5 um fingers, with a little more
sidewall.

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

The capacitance of the nodes of the x loop in ``build/extracted_own/ccii.spice`` after
``make extracted``, all capacitors on the net, wells and wiring, to the rails and to other nets:

+------+-----------+--------------------------------------------------------------------------+
| node | total, fF | of which                                                                 |
+======+===========+==========================================================================+
| a    | 656       | 194 fF added well junction, 148 fF to g5 from metal4 over metal3 inside  |
|      |           | the two cs units (in parallel with their 1.46 pF) and from the tracks,   |
|      |           | 112 fF to cmz inside the two cm units                                    |
+------+-----------+--------------------------------------------------------------------------+
| g5   | 396       | 74 fF added well junction and the same 148 fF to a                       |
+------+-----------+--------------------------------------------------------------------------+
| y    | 423       | 236 fF added well junction                                               |
+------+-----------+--------------------------------------------------------------------------+
| xf   | 318       | 165 fF added well junction                                               |
+------+-----------+--------------------------------------------------------------------------+
| x    | 75        | wiring, m5 and m6 drains                                                 |
+------+-----------+--------------------------------------------------------------------------+

The sums leave out the MIM and transistor devices themselves, whose capacitance is in their
models.

Checks
------

From ``make extracted`` and ``signoff run signoff/ccii.toml`` on the same netlist:

+-----------------------------------------------+------------------------------------------------+
| item                                          | result                                         |
+===============================================+================================================+
| cell size (``make layout``)                   | 285.75 um by 104.72 um, 19 and 14 tracks       |
+-----------------------------------------------+------------------------------------------------+
| area (figure ccii.area_um2)                   | 29949 um2, against 40000 um2 at most           |
+-----------------------------------------------+------------------------------------------------+
| DRC, KLayout deck and Magic full rules        | no violation                                   |
+-----------------------------------------------+------------------------------------------------+
| LVS                                           | 71 devices and 14 ports match                  |
+-----------------------------------------------+------------------------------------------------+
| wiring capacitance (pex)                      | 7004 fF                                        |
+-----------------------------------------------+------------------------------------------------+
| added well junction in                        | 2731 fF over 76 wells, cards at ss             |
| ``build/extracted_own``                       |                                                |
+-----------------------------------------------+------------------------------------------------+
| ccii_pm, x-loop margin of the output conveyor | 74.7 to 77.9 deg at tt, 78.0 to 87.6 at slow,  |
| with its channel loads                        | 70.3 to 78.8 at fast (``ccii_pm/schematic``)   |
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

The battery row's pieces are 21.7 um tall and the MIM units over them 29.3 um, so a 7.6 um strip
along the top edge holds only MIM. mpp and the battery set on cqf stand beside the resistors in a
row 29.6 um tall. The long rows set the width, and the input row is 34 um shorter than they are.
The channels carry 19 and 13 tracks, because most nets reach both the row above and the row below
their channel and many reach both channels.

While drawing
-------------

A first cut joined the two channels by a spine of metal4 verticals at the left end of the cell.
Every shared net then began its track at the spine, which cost 15.5 um of width and raised the
channels to 18 and 21 tracks (32401 um2 on the netlist before the repair of the input stage); the
feedthroughs replaced it. With the spine gone, the rails ended at the first piece while the deep
n-well's tap pin lay 0.7 um to its left, and DRC reported a metal3 landing below the minimum area
(met3.6). The rails now span every vdd and vss pin of their channel.

The pairs of the settled netlist have 0.5 um gates, a finger pitch of 0.79 um. The gate pin
between two stripe pins then crowded their metal2 straps (met2.2), and the tie a finger from the
gate bar to the ring closed metal1 holes below the minimum area (m1.7). Below a 1.2 um pitch the
gate pin now sits a pin pitch right of the last stripe, with one tie to the ring under it. The
first version of that tie started at the middle of the ring's metal1 and left a 0.115 um step
where the ring ends (met1.1); it now starts at the ring's lower edge.

When mpp moved to the resistor row, ``build/layout/ccii_wells.txt`` lost its n-well, because the
table was written from the other three rows only, and the extraction lacked 31 fF on rgfp. The
table is now written from all four rows.
