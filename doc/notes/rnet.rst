Resistor network
================

Design
------

``rnet`` holds R1 (``p`` to ``vcm``) and R2 (``x2`` to ``q``) of the band-pass. Each resistor is four
equal ``sky130_fd_pr__res_xhigh_po`` segments, 0.35 um wide and 67.825 um drawn, with the body on
``vss``. The segments of R1 and R2 alternate in the netlist so that the layout can interleave them,
and the two resistors are built from identical segments. Each of ``p``, ``x2`` and ``q`` carries an
estimated wire load of one 2 um by 2 um MIM capacitor (about 9 fF).

+------+------------------------------------------------------+
| port | function                                             |
+======+======================================================+
| vcm  | mid-rail end of R1                                   |
+------+------------------------------------------------------+
| p    | node P, the other end of R1                          |
+------+------------------------------------------------------+
| x2   | x terminal of the output conveyor, one end of R2     |
+------+------------------------------------------------------+
| q    | the other end of R2, top plates of C2 and C2b        |
+------+------------------------------------------------------+
| vss  | body of every segment                                |
+------+------------------------------------------------------+

The segment length was found by simulating four segments in series with the kit's model at tt and
``xhigh_tcf`` = 1, which gives 1.99998 MOhm. The heads, the effective width and the current-crowding
term of the model make this differ from a count of squares. The body of ``res_xhigh_po`` is an
expression resistor, so ngspice drops its temperature coefficient (2.5814 MOhm was seen at 0, 27 and
70 C for 350 um). Every segment therefore scales its simulated length by the corner parameter
``xhigh_tcf``, which is the kit card's body factor at the corner's temperature and sheet
resistance. The card gives tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6 and tnom = 25 C.

+----------------------+-----------+----------+----------+
| figure               | tt        | slow     | fast     |
+======================+===========+==========+==========+
| sheet resistance     | 2000      | 2300     | 1700     |
| (ohm/sq)             |           |          |          |
+----------------------+-----------+----------+----------+
| temperature (C)      | 27        | 0        | 70       |
+----------------------+-----------+----------+----------+
| xhigh_tcf            | 0.99507   | 1.06719  | 0.90107  |
+----------------------+-----------+----------+----------+
| R1 = R2 (MOhm)       | 1.9901    | 2.4546   | 1.5317   |
+----------------------+-----------+----------+----------+

R1 and R2 were measured with their terminals at vdd/2 and 0.1 mV across. ngspice gives the
expression body no thermal noise either. A 2 MOhm network in a ``.noise`` run shows only the heads'
noise (about 2 nV/rtHz across the resistor, against 182 nV/rtHz for 2 MOhm), so the noise testbench
adds the thermal noise of R1 and R2 itself.

Spread of f0 over the corners
-----------------------------

The slow corner puts the high sheet resistance together with 0 C, and the fast corner puts the low
sheet resistance together with 70 C. The body's temperature coefficient (-2.62e-3/K at the high
sheet, -2.32e-3/K at the low) therefore adds to the process spread at both ends. The MIM capacitors
spread by +12.3% and -11.6% from the kit's area term and its edge term on 28 um units.

+-------------------------------------+--------+--------+--------+
| figure                              | tt     | slow   | fast   |
+=====================================+========+========+========+
| R1 = R2, relative to tt             | 1      | 1.2334 | 0.7697 |
+-------------------------------------+--------+--------+--------+
| C1 at p in range A (pF)             | 32.13  | 36.07  | 28.40  |
+-------------------------------------+--------+--------+--------+
| f0 of the passives, relative to tt  | 1      | 0.7222 | 1.4699 |
+-------------------------------------+--------+--------+--------+
| range A f0 of the channel (Hz)      | 2524.0 | 1816.7 | 3725.6 |
+-------------------------------------+--------+--------+--------+

The specification's limits of 2.5 kHz +-30% allow a ratio of 3250/1750 = 1.857 between f0 at fast
and at slow. The passives alone give 2.035, and the channel on the extracted conveyor gives 2.051
in range A and 2.030 in range B (attempt (a) below), because the conveyors raise f0 above the
formula of the drawn R and C by 1.0% at slow and 1.8% at fast in range A. A change of the
capacitors moves both ends by the same factor and leaves this ratio as it is, so no capacitor value
meets both ends. The best centring leaves each end of range A sqrt(2.051/1.857) - 1 = 5.1%
outside, before mismatch.

The kit's ``res_high_po`` body rises with temperature, and ngspice models it: tc1 = 0.514e-3, tc2 = 1.22e-6, tnom = 30 C, which gives 99.2, 100.5 and
102.9 kOhm at 0, 27 and 70 C for 0.35 um by 100 um at tt. Its sheet resistance spreads by
325 +45/-48 ohm/sq, and its width follows the process corner of the transistors
(``sw_polycd``), which lowers the resistance at ss and raises it at ff. A 0.35 um by 100 um body
reads 1.0873 of its tt value at slow and 0.9032 at fast. With a share x of each resistor in
``res_high_po`` (by resistance at tt), the passives give the ratios below. The margin is the
distance of each end from its limit once C is centred.

+--------------------+----------------+----------------+------------------+-----------------+
| res_high_po share  | R at slow      | R at fast      | fast/slow f0     | margin each end |
+====================+================+================+==================+=================+
| 0                  | 1.2334         | 0.7697         | 2.035            | -4.5%           |
+--------------------+----------------+----------------+------------------+-----------------+
| 0.45               | 1.1676         | 0.8298         | 1.787            | +1.9%           |
+--------------------+----------------+----------------+------------------+-----------------+
| 0.50               | 1.1603         | 0.8365         | 1.762            | +2.7%           |
+--------------------+----------------+----------------+------------------+-----------------+
| 0.55               | 1.1530         | 0.8431         | 1.737            | +3.4%           |
+--------------------+----------------+----------------+------------------+-----------------+
| 0.60               | 1.1457         | 0.8498         | 1.712            | +4.1%           |
+--------------------+----------------+----------------+------------------+-----------------+
| 0.65               | 1.1384         | 0.8565         | 1.688            | +4.9%           |
+--------------------+----------------+----------------+------------------+-----------------+
| 1                  | 1.0873         | 0.9032         | 1.529            | +10.2%          |
+--------------------+----------------+----------------+------------------+-----------------+

A share of 55% to 60% leaves 3% to 4% at each end, which covers the mismatch spread at slow
(about 0.7% in 40 samples). The variant of attempt (c) uses 60%.

Attempts on f0
--------------

Three attempts were made and each was run at the three corners and with 40 mismatch samples at
slow.

(a) The drawn bank: C1 = C2 = 31.81 pF and C1b = C2b = 31.81 pF (20 units of 28.05 um).

(b) The bank centred in log f0, so that slow and fast miss their limits by the same ratio in each
range: C1 = C2 = 34.98 pF (units of 29.42 um) and C1b = C2b = 34.60 pF (units of 29.26 um). The
network is the drawn one. The patch is ``variants/capacitor_centred.patch``.

(c) Each resistor made 40% ``res_xhigh_po`` and 60% ``res_high_po`` at tt. Each of the four
segments is 27.17 um of ``res_xhigh_po`` (length scaled by ``xhigh_tcf``) in series with
298.9 um of ``res_high_po``, both 0.35 um wide, and the bank is centred for this network:
C1 = C2 = 34.59 pF (units of 29.255 um) and C1b = C2b = 34.15 pF (units of 29.07 um). The patch is
``variants/rnet_compensated.patch``. It is a design variant and not the product, because the
specification asks for a ``res_xhigh_po`` network. Its ``res_high_po`` sections make their own
thermal noise, so the noise testbench would count them twice, and it was not run on the variant.

All figures come from ``make f0-attempts``, which runs ``variants/f0_attempts.tcl``. For each
attempt it copies the project into ``build/variants/NAME``, together with the drawn conveyor and its
extraction (``make extracted``), applies the attempt's patch and runs, in the copy,
``signoff sim signoff/pocalis.toml ac_a ac_b --corner tt,slow,fast --samples 0 -j 3`` and
``signoff sim signoff/pocalis.toml ac_a ac_b --corner slow --samples 40 -j 3``. Each attempt's
figure and row lines go to its record, ``variants/f0_attempt_a.txt`` to ``_c.txt``, which the f0
rows at fast name, and the logs to ``build/variants``. The figures below are those records, made on
the repaired conveyor with its compact layout. The channel in every attempt holds the extracted
conveyor, so the figures include the conveyors' share of f0, +1.0% to +1.8% in range A and +1.1%
to +1.4% in range B above the formula of the drawn R and C. The centring of (b) and (c) was computed
with the first build's conveyor, whose share was about 2.5%, so (b) stands for the best centring
within about 1%.

+---------+-------------------------+-------------------------+-------------------------+-------------------------+
| attempt | f0_a, tt / slow / fast  | f0_b, tt / slow / fast  | gain_a, tt / slow / fast| gain_b, tt / slow / fast|
|         | (Hz)                    | (Hz)                    | (dB)                    | (dB)                    |
+=========+=========================+=========================+=========================+=========================+
| (a)     | 2524.0 / 1816.7 /       | 1274.8 / 919.9 /        | -5.89 / -6.10 / -6.00   | -5.99 / -6.17 / -6.13   |
|         | **3725.6**              | **1867.8**              |                         |                         |
+---------+-------------------------+-------------------------+-------------------------+-------------------------+
| (b)     | 2299.0 / **1656.5** /   | 1165.8 / **841.9** /    | -5.91 / -6.11 / -6.03   | -5.99 / -6.17 / -6.14   |
|         | **3387.2**              | **1706.8**              |                         |                         |
+---------+-------------------------+-------------------------+-------------------------+-------------------------+
| (c)     | 2323.3 / 1797.7 /       | 1180.2 / 914.7 /        | -5.90 / -6.10 / -6.05   | -5.99 / -6.18 / -6.15   |
|         | 3103.2                  | 1566.5                  |                         |                         |
+---------+-------------------------+-------------------------+-------------------------+-------------------------+

+---------+---------------------+-------------------+---------------------+---------------------+
| attempt | mc_f0_a (Hz)        | mc_f0_b (Hz)      | mc_gain_a (dB)      | mc_gain_b (dB)      |
+=========+=====================+===================+=====================+=====================+
| (a)     | 1800.0 to 1837.4    | 907.9 to 929.7    | -6.92 to -5.34      | -6.99 to -5.40      |
+---------+---------------------+-------------------+---------------------+---------------------+
| (b)     | **1640.1 to 1674.3**| **830.6 to 851.0**| -6.93 to -5.34      | -7.00 to -5.40      |
+---------+---------------------+-------------------+---------------------+---------------------+
| (c)     | not measured        | not measured      | not measured        | not measured        |
+---------+---------------------+-------------------+---------------------+---------------------+

Figures in bold miss the specification's limits (f0_a 1750 to 3250 Hz, f0_b 875 to 1625 Hz, gain
-7.5 to -4.5 dB). Attempt (a) misses f0 at fast by 14.6% in range A and 14.9% in range B. Attempt
(b) misses both ends, and every mismatch sample misses. Attempt (c) meets every f0 and gain row at
the three corners, with 4.5% to spare at fast and 2.7% at slow in range A. Its mismatch run at slow
was not completed: sample 13 stopped in both benches on the body expression's overflow
(``2 out of range for ^``, see "Operating point of the testbenches" below), because the variant's
network has joints that the benches' nodesets do not name, so signoff gives the mismatch rows no
value and ``make f0-attempts`` ends with an error after writing the record. With the previous
conveyor the same variant met every mismatch row (1794.9 to 1838.9 Hz, -6.63 to -5.20 dB).

The product keeps attempt (a). Attempt (c) is outside the specified network. Between (a) and (b),
no capacitor value meets the f0 rows at both ends, and (b) would trade one missed corner for two and
fail the mismatch rows mc_f0_a and mc_f0_b, which (a) meets in every sample. The f0 rows at fast
therefore stay unmet and listed in ``signoff/pending`` with the figures of (a).

Operating point of the testbenches
----------------------------------

The body expression of ``res_xhigh_po`` holds the term (1.304 v Efac)^2 of the voltage across it.
When a Newton step puts a segment at some 1e150 V, this term overflows, ngspice prints
``Error: ..., 2 out of range for ^`` and signoff voids the run, even where gmin stepping then finds
the operating point. The expression also folds back at several hundred volts, so the model has
false operating points with nets tens of volts outside the rails.

The plain Newton iteration from the nodesets converged in none of the 84 runs checked, and every
one went on to gmin stepping. ``ac_a``, ``ac_b`` and ``power`` therefore skip the plain iteration
(``.option noopiter``) and start with gmin stepping from mid-rail on ``p``, ``x2``, ``q`` and ``iin``,
and on the six joints between the segments of R1 and R2 (``r1_1`` to ``r2_3``).
After the operating point they check that ``vcm``, ``iin``, ``iout``, ``p``, ``x2`` and ``q`` lie
between the rails. A point outside is solved once more with ``gminfactor=3``, and the run stops
with an error if that point is outside too.

+-----------------------------------------+----------------------------------+---------------------+
| run                                     | before                           | after               |
+=========================================+==================================+=====================+
| ac_a, ac_b at slow_rc_low, 40 samples,  | sample 17 stopped with           | 40 of 40 in both;   |
| default draw                            | ``8.39813e+186, 2 out of range`` | sample 16 solved    |
|                                         | in both (first switch)           | twice in both       |
+-----------------------------------------+----------------------------------+---------------------+
| ac_a at slow_rc_low, 40 samples, seeds  | samples 20009, 20027 and 30037   | 40 of 40 in each,   |
| 1 to 3                                  | stopped with the overflow,       | ac_b as well        |
|                                         | sample 20026 settled at a false  |                     |
|                                         | point with its peak at 20 kHz    |                     |
+-----------------------------------------+----------------------------------+---------------------+
| ac_a, ac_b at slow, 40 samples, default | 40 of 40 (default draw, first    | 40 of 40 in each    |
| draw and seeds 1 to 3                   | switch)                          |                     |
+-----------------------------------------+----------------------------------+---------------------+
| ac_a, ac_b at tt, fast,                 | not run                          | 40 of 40 in each    |
| fast_hot_supply_low and                 |                                  |                     |
| fast_cold_rc_low, 40 samples, default   |                                  |                     |
| draw                                    |                                  |                     |
+-----------------------------------------+----------------------------------+---------------------+
| power at the six corners                | not run at the crossed corners   | all converge        |
+-----------------------------------------+----------------------------------+---------------------+
| ac_a, ac_b at slow_rc_low, 40 samples,  | sample 33 stopped with           | 40 of 40 in both,   |
| default draw, extracted conveyor, the   | ``4.82754e+181, 2 out of range`` | and at              |
| nodesets above without the joints       | in ``xres.xr1c`` in both, during | fast_hot_supply_low |
|                                         | true gmin stepping               | and                 |
|                                         |                                  | fast_cold_rc_low    |
+-----------------------------------------+----------------------------------+---------------------+

The extracted conveyor changed the order of the mismatch draws, and one sample at slow_rc_low then
ran away in the body of R1's third segment. A scratch rerun of that sample's deck with nodesets on
the joints converged without an error, so every testbench that holds ``rnet`` now sets them.

``startup`` has no operating point: it ramps the supply from zero with ``uic``. With steps of up
to 2 us, signoff's run at tt (range A) on the conveyor with the 180 um nulling resistor took one
Newton step at 5.53 us, with vdd at 0.28 V, that put the segments of the output conveyor's battery
resistors at some 30 kV. There the body expression has folded back to a negative resistance, and
the run stayed in that false state to its end: ``q`` and ``x2`` at -0.13 V, a nulling resistor
segment at 2.5 MV and 58 uA fed into vdd, which the bench reported as no supply current. The same
deck without signoff's HSPICE compatibility mode, or with the stop time cut to 30 us, did not take
that step. The bench now takes steps of at most 1 us, which ran at tt, slow and fast in both ranges
(``signoff sim signoff/pocalis.toml startup``), and stops with an error if ``p``, ``q``, ``x2``,
``iin`` or ``iout`` ends outside the rails.

The crossed corners are in ``crossings/crossings.toml``, which includes ``signoff/pocalis.toml`` and
adds three corners with their own ``xhigh_tcf`` from the card above.

+----------------------+---------+-----------+--------+-----------+-----------+------------+
| corner               | process | vdd (V)   | temp   | R and C   | sheet     | xhigh_tcf  |
|                      |         |           | (C)    |           | (ohm/sq)  |            |
+======================+=========+===========+========+===========+===========+============+
| slow_rc_low          | ss      | 0.45      | 0      | low       | 1700      | 1.05969    |
+----------------------+---------+-----------+--------+-----------+-----------+------------+
| fast_hot_supply_low  | ff      | 0.45      | 70     | high      | 2300      | 0.88757    |
+----------------------+---------+-----------+--------+-----------+-----------+------------+
| fast_cold_rc_low     | ff      | 0.55      | 0      | low       | 1700      | 1.05969    |
+----------------------+---------+-----------+--------+-----------+-----------+------------+

The before column of the first row comes from the first switch and the benches before this change.
The other before figures come from the five-finger switch with the benches before this change, in a
copy of the project. The commands were
``signoff sim crossings/crossings.toml ac_a --corner slow_rc_low --samples 40 -j 1`` and the same
for ``ac_b`` (default draw, samples 1 to 40), and
``signoff sim crossings/crossings.toml ac_a --corner slow_rc_low --samples 40 --seed N -j 3``.
The after figures come from
``signoff sim crossings/crossings.toml ac_a ac_b --corner tt,slow,fast,slow_rc_low,fast_hot_supply_low,fast_cold_rc_low --samples 40 -j 3``,
``signoff sim crossings/crossings.toml ac_a ac_b --corner slow,slow_rc_low --samples 40 --seed N -j 3``
for N = 1 to 3, and
``signoff sim crossings/crossings.toml power --corner tt,slow,fast,slow_rc_low,fast_hot_supply_low,fast_cold_rc_low --samples 0 -j 3``.
Those runs held the schematic conveyor, before it was drawn. The after figure of the last row
comes from ``make crossings`` on the extracted conveyor (doc/notes/crossings.rst), where the other
testbenches were also run once at each crossed corner without mismatch.

Design failures
---------------

These were met while fixing the operating point, on the same samples as the fix.

- Skipping the plain Newton iteration alone removed every overflow, but sample 16 at slow_rc_low
  (default draw) settled by gmin stepping at a false point with ``vcm`` at -23.9 V and ``p`` at
  2.0 V. The check between the rails and the second solve with finer gmin steps fixed it.
- Source stepping first (``noopiter gminsteps=0``) overflowed in 18 to 21 of every 40 samples at
  slow_rc_low. With the fixed source ladder (``srcsteps=20``) 9 of 40 overflowed and 28 settled
  at false points. Both were dropped.
- Nodesets at mid-rail on ``vcm``, ``iout`` and the inner nodes of ``rnet`` removed the false point
  of sample 16 but made gmin stepping overflow in samples 10 and 33 at tt and 40 at fast. They were
  dropped.
- With the operating point taken from a 5 ms transient (``optran``) and no supply ramp, 4 of 40
  samples settled at false points, one of them with the bias line ``vbn`` at 2.3 MV across the
  tree's ``res_xhigh_po`` link. With a ramp of 20 us to 1 ms the result moved with the ramp
  time, by up to 12% of f0 in one sample. It was dropped.
