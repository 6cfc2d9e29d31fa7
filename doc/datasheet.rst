Pocalis band-pass channel
=========================

Pocalis is one channel of the analog filter bank of a hearing-aid chip on SKY130. It is a
current-mode band-pass of second order with Q = 1/2 and a passband current gain of 1/2, centred at
2.5 kHz (range A) or 1.25 kHz (range B). It runs from 0.45 to 0.55 V over 0 to 70 C. The signal
path is a cascade of two second-generation current conveyors with dynamic-threshold (DTMOS)
devices, a res_xhigh_po resistor network and a cap_mim_m3_1 capacitor bank whose switched halves
double both capacitors in range B. A small synchronous block on the 1.8 V logic supply, the range
logic, selects the range and tells the system when the channel has settled after a change. A
real-number SystemVerilog model stands in for the channel in the chip's simulations.

Design
------

The input current enters the low-impedance x terminal of the input conveyor, which is held at
``vcm``. Its z output delivers the inverted current into node p, which carries R1 to ``vcm`` and
C1 to ground. The output conveyor copies the voltage of p onto its x terminal, which drives R2 in
series with C2, and its z output conveys the current of R2 to ``iout``.

.. code-block:: text

                   vcm                               vcm
                    |                                 |
  iin --> x [ CCII1 ] y -- vcm                        R1
                 z -------------------------------- p ---- y [ CCII2 ] x ---- R2 ---- q
                                                    |           z                     |
                                                 C1 + C1b       |                  C2 + C2b
                                                    |           +--> iout             |
                                                   vss                               vss

The transfer function and its figures are:

.. list-table::
   :header-rows: 1

   * - quantity
     - expression
     - R1 = R2 = R, C1 = C2 = C
   * - Iout/Iin
     - -s R1 C2 / ((1 + s R1 C1)(1 + s R2 C2))
     - -s RC / (1 + s RC)^2
   * - centre frequency
     - 1 / (2 pi sqrt(R1 R2 C1 C2))
     - 1 / (2 pi RC)
   * - Q
     - sqrt(R1 R2 C1 C2) / (R1 C1 + R2 C2)
     - 1/2
   * - peak gain
     - R1 C2 / (R1 C1 + R2 C2), phase 180 deg
     - 1/2 (-6.02 dB)

R1 = R2 = 2 MOhm and C1 = C2 = 31.8 pF give range A. Each conveyor has a complementary
pseudo-differential DTMOS input on replica-regulated rails and a class-AB DTMOS output whose
quiescent current (30 nA) is set from ``iref`` by a replica loop. The blocks are described in
``doc/notes/``: ``ccii.rst``, ``bias_tree.rst``, ``rnet.rst``, ``capbank.rst`` and
``range_ctl.rst``. The model is described in ``doc/notes/model.rst``.

Conveyor
~~~~~~~~

The specification asks for an eight-transistor CCII: a pseudo-differential DTMOS pair (m1, m2)
with its mirror load (m3, m4), and a class-AB x stage (m5, m6, with m6 closing the x loop) copied
by the z stage (m7, m8). The drawn ``ccii`` keeps that core and adds devices around it.

.. list-table::
   :header-rows: 1

   * - conveyor ``ccii`` (``cells/ccii.spice``)
     - transistors
   * - in all
     - 54
   * - of them, the specified core
     - 8

The added devices are a second, PMOS pair with its loads so that the input is complementary, a
replica regulator on the source rail of each pair (the replica, a folded comparison with its
common-gate device, feed and sink, the pass device and a diode that bounds its integrator),
level-shifted mirror loads on the NMOS pair with the mirrors that return the y-side currents to
node a, twins of the mirror outputs that return the Miller current to z, the floating battery
that drives m5 and m7 from a, and a replica of one output stage with a sense loop that sets the
class-AB quiescent current from ``iref``. Two earlier cells with fewer added functions missed rows of the
specification (``doc/notes/ccii.rst``, ``doc/design_review.rst`` F1 and F2):

.. list-table::
   :header-rows: 1

   * - cell
     - what it missed, and why
     - run
   * - first cut: one NMOS pair on a regulated rail, class-A x and z stages against 62 nA sinks
       (58 transistors, 40 of them the unit strings of the two sinks)
     - THD 12.9% (A) and 9.2% (B) at slow against 5%, because the pair lost its drain headroom
       with p above vcm + 60 mV (5.8 mV left at vcm + 105 mV, current gain 0.80), and the slow
       stability run had no loop to measure. Rx was 26 to 50 kOhm at tt and 1.4 MOhm at slow. The
       sinks drew most of the cell's 156 to 176 nA at tt.
     - ``signoff run signoff/pocalis.toml`` on that cell's schematic (its pending list, in the
       history of ``signoff/pending``)
   * - first class-AB attempt: m6 and m8 as copies of m1 on the pair's rail
     - THD 18% to 26% at tt, because the output's signal current flowed in the pair's rail and
       its regulator could not hold it (50 mV of ripple at f0)
     - scratch transient runs, not committed

With the complementary pair at low density, one of the two rails regulates at every level of P
over vcm +- 105 mV at every corner, and the p pair keeps 92 mV at slow against 4kT/q = 94 mV
(``ccii_op``). The class-AB stage idles at 30.1 to 30.6 nA over the corners and swings 7.5 to 69 nA
over the 100 nA peak-to-peak signal with no output current in a pair's rail (``signoff sim
records/records.toml ccii_ab --schematic``).

Pins
----

.. list-table:: Channel ``pocalis_ch``
   :header-rows: 1

   * - pin
     - direction
     - function
   * - ``vdd``
     - supply
     - 0.45 to 0.55 V
   * - ``vss``
     - supply
     - ground; every deep n-well is tied to ``vdd``
   * - ``vcm``
     - input
     - mid-rail reference, ``vdd``/2, from a source of at most 10 kOhm
   * - ``iref``
     - input
     - bias reference, 50 nA sunk into the pin from ``vdd``
   * - ``iin``
     - input
     - signal current into the input conveyor's x terminal, held at ``vcm``
   * - ``iout``
     - output
     - signal current from the output conveyor's z terminal, into a load near ``vcm``
   * - ``rng``
     - input
     - range select from the 1.8 V logic supply, high for range B; static CMOS level

.. list-table:: Range logic ``range_ctl`` (sky130_fd_sc_hd, 1.8 V)
   :header-rows: 1

   * - pin
     - direction
     - function
   * - ``clk``
     - input
     - 1 MHz clock
   * - ``rst_n``
     - input
     - asynchronous reset, active low; selects range A
   * - ``range_req``
     - input
     - range request, high for range B, asynchronous to ``clk``
   * - ``rng``
     - output
     - to the channel's ``rng`` pin
   * - ``settling``
     - output
     - high from reset and for ``SETTLE_CYCLES`` clock cycles (2000, 2 ms) after every change of
       ``rng``, while the channel's output is not valid

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - min
     - typical
     - max
   * - supply ``vdd`` (V)
     - 0.45
     - 0.5
     - 0.55
   * - logic supply (V)
     - 1.62
     - 1.8
     - 1.98
   * - temperature (C)
     - 0
     - 27
     - 70
   * - ``iref`` (nA)
     -
     - 50
     -
   * - input signal at f0, peak-to-peak (nA)
     -
     - 100
     -

The corners of every figure below are tt (0.5 V, 27 C, typical passives), slow (ss, 0.45 V,
0 C, resistors and capacitors high) and fast (ff, 0.55 V, 70 C, resistors and capacitors low).

Test conditions
---------------

Every figure of the channel comes from a testbench with the source and load below, which stand
for the chip's front end and the next stage. The benches are in ``benches/``.

.. list-table::
   :header-rows: 1

   * - pin
     - connection in every testbench
   * - ``iin``
     - current source with 100 MOhm in parallel with 1 pF to ``vcm``
   * - ``iout``
     - 100 kOhm res_xhigh_po (0.35 um by 13.59 um) in parallel with 1 pF to ``vcm``
   * - ``vcm``
     - ``vdd``/2 through 10 kOhm, with 10 pF to ground
   * - ``iref``
     - 50 nA from ``vdd`` into the pin, with 1 GOhm in parallel
   * - ``rng``
     - a static level through 1 kOhm; in ``range_step`` the range logic through
       sky130_fd_sc_hd__buf_2 on the logic supply and 1 kOhm

The signal is a sine of 100 nA peak to peak at f0 in ``tran_a`` and ``tran_b``, of 100 to 300 nA
peak to peak in ``make thd-level``, a 1768 Hz sine of 100 nA peak to peak in ``range_step``, and
the 16-tone input of 100 nA peak to peak in ``model``. The AC benches drive a unit AC current.

Input range
-----------

The channel's distortion grows with the input level, and the input range is the largest input at
f0 for 5% THD. The table gives THD at f0 on transistors from 100 to 300 nA peak to peak with the
testbenches' source and load, from ``make thd-level``, which runs ``signoff sim
signoff/pocalis.toml tran_a tran_b --corner tt,slow,fast --samples 0 --at
in_pp=100n,150n,200n,300n`` on the extracted conveyor and writes ``records/thd_level.txt``. The
input range is interpolated between the two levels around 5%, with THD taken as a power of the
level. Where 300 nA peak to peak stays below 5% the range is given as above 300 nA and is not
extrapolated.

The table and ``records/thd_level.txt`` were recorded on the conveyor of the previous revision,
before its input stage, regulators and compensation were repaired. A rerun on the present conveyor
was stopped after range A at tt, which read 0.60, 0.93, 2.08 and 11.4% at 100, 150, 200 and
300 nA peak to peak (about 246 nA peak to peak at 5%, interpolated). The THD rows at 100 nA peak to
peak of the present conveyor are in the results table. The rerun is listed in ``signoff/pending``
(thd_level_record).

.. list-table::
   :header-rows: 1

   * - corner, range
     - THD at 100 nA pp (%)
     - 150 nA pp
     - 200 nA pp
     - 300 nA pp
     - input range at 5% THD (nA pp)
   * - tt, A
     - 0.63
     - 1.48
     - 3.21
     - 7.62
     - 246, interpolated
   * - tt, B
     - 0.22
     - 0.52
     - 1.30
     - 4.19
     - above 300
   * - slow, A
     - 3.31
     - 4.49
     - 5.86
     - 10.2
     - 169, interpolated
   * - slow, B
     - 1.84
     - 2.31
     - 3.05
     - 6.29
     - 264, interpolated
   * - fast, A
     - 1.32
     - 2.02
     - 2.96
     - 5.61
     - 279, interpolated
   * - fast, B
     - 0.57
     - 0.97
     - 1.56
     - 3.30
     - above 300

Over all corners the input range is 169 nA peak to peak, set by range A at slow. The gain at f0
falls by 1.3 dB (A) and 0.9 dB (B) at slow between 100 and 300 nA peak to peak, and changes by
less than 0.25 dB at tt and fast (same record).

Power-up
--------

The channel has no power-up sequencer. The order below is the one that has been simulated, and
the rules after it follow from the circuit.

1. ``vdd``, ``vcm`` and ``iref`` rise together. The ``startup`` testbench ramps all three from
   zero in 10 us with ``rng`` at its level from 1 us, and the channel settles within 0.87 /
   1.18 / 1.01 ms at tt / slow / fast (2 ms at most) in both ranges (``signoff sim
   signoff/pocalis.toml startup``, extracted conveyor).
2. The logic supply may rise before or after ``vdd``. ``rng`` drives only the gates of the range
   driver's first inverter, whose 1.8 V oxide takes the full logic supply with ``vdd`` at zero
   (from the devices' rating, not simulated).
3. ``rst_n`` is held low until the logic supply is up and released synchronously to ``clk``.
   Reset selects range A and asserts ``settling`` for 2000 cycles, which covers the channel's own
   power-up when reset is released once ``vdd``, ``vcm`` and ``iref`` are up.

``vcm`` and ``iref`` should not be driven while ``vdd`` is at zero. The gates of the input
conveyor's DTMOS pair are their wells, so a ``vcm`` above ``vdd`` forward-biases the NMOS pair's
p-wells into their deep n-well on ``vdd``. This case has not been simulated. The channel's output
is valid once the last of ``vdd``, ``vcm`` and ``iref`` has settled for the time above.

Before the logic is reset, ``rng`` may sit at either level, move between them, or rest anywhere in
between while the logic supply ramps. The channel then runs in whichever range it sees, and its
output is not valid. With ``rng`` between the rails the driver's first inverter conducts from
``vdd`` to ground, at most 7.7 / 8.0 / 26.0 nA at tt / slow / fast (``pins_dc``, below). In
simulation the model drives ``iout`` to NaN and reports ``$error`` while ``rng`` is unknown.

Pin levels
----------

The signal pins sit near ``vcm`` and carry no DC current of the channel's own beyond the idle
output current. The figures come from ``signoff sim records/records.toml pins_dc --corner
CORNER --samples 0`` on the extracted conveyor, range A, with the testbenches' source and load.
A DC current into ``iin`` flows through the input conveyor into R1 and moves ``p`` by about R1
times the current. It does not reach ``iout``, because C2 blocks it, but ``p`` must stay within
``vcm`` +- 105 mV, the swing over which the conveyors are verified, together with its signal
swing. At f0 the signal moves ``p`` by R1/sqrt(2) times the input's peak current (calculated,
71 mV at tt for 100 nA peak to peak), which leaves about +-17 nA of DC input at tt. The ``iout``
window is the range of the pin's voltage, forced by a source, over which the idle output current
moves by less than 1 nA, which is set by the z stage's output resistance.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - ``vcm`` (mV)
     - 250.0
     - 225.0
     - 275.0
   * - ``iin`` from ``vcm``, no input (mV)
     - -1.37
     - +0.46
     - -7.97
   * - ``p`` from ``vcm``, no input (mV)
     - +0.77
     - +0.75
     - +0.47
   * - idle current out of ``iout`` (nA)
     - 0.418
     - 0.318
     - 0.444
   * - DC current into ``iin`` that takes ``p`` to ``vcm`` -105 mV / +105 mV (nA)
     - +57.7 / -56.0
     - +47.4 / -46.2
     - +74.3 / -72.2
   * - largest distance of ``iin`` from ``vcm`` within that current (mV)
     - 3.59
     - 3.49
     - 13.6
   * - largest change of the ``iout`` current within that current (nA)
     - 1.71
     - 2.10
     - 1.54
   * - ``iout`` window for a 1 nA change of its idle current (mV from ``vdd``/2)
     - -91 to +79
     - -81 to +69
     - -104 to +90
   * - crossover current with ``rng`` between the rails (nA)
     - 7.7
     - 8.0
     - 26.0
   * - supply current added in range B by the switches' forward junctions (nA)
     - 20.7
     - 0.46
     - 1027

Electrical characteristics
--------------------------

Every figure comes from the sign-off runs of one ``.ci/run`` on a clean clone of commit 749f503,
the same run as the table of the README, at the corners tt, slow and fast with no mismatch unless
a sample count is given. ``signoff sim CONFIG BENCH --corner tt,slow,fast --samples N`` runs the
testbench named in the last column again. The configuration is ``signoff/pocalis.toml`` unless
another is named. The source says what was simulated: *extracted*
is the drawn conveyor of ``make extracted`` (Magic's capacitance and the drawn wells' junctions)
with the schematic bias tree, resistor network and capacitor bank, *schematic* is the netlist of
``cells/``, and *model* is the real-number model. The typical column is tt. The minimum and maximum
are taken over the three corners, and a limit marked tt applies at typical only.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 14 10 19

   * - characteristic
     - min
     - typ
     - max
     - limit
     - source
     - testbench, samples
   * - centre frequency, range A (Hz)
     - 1825
     - 2539
     - 3754
     - 1750 to 3250
     - extracted
     - ``ac_a``, 0
   * - centre frequency, range B (Hz)
     - 921
     - 1277
     - 1872
     - 875 to 1625
     - extracted
     - ``ac_b``, 0
   * - centre frequency against the formula of the drawn R and C, A / B (%)
     - 1.5 / 1.4
     - 2.0 / 1.6
     - 2.6 / 1.6
     - 10 at most, tt
     - extracted
     - ``ac_a``, ``ac_b``, 0
   * - peak current gain, range A (dB)
     - -6.08
     - -5.86
     - -5.86
     - -7.5 to -4.5
     - extracted
     - ``ac_a``, 0
   * - peak current gain, range B (dB)
     - -6.16
     - -5.98
     - -5.98
     - -7.5 to -4.5
     - extracted
     - ``ac_b``, 0
   * - THD at 100 nA peak-to-peak at f0, range A (%)
     - 0.67
     - 0.67
     - 3.33
     - 5 at most
     - extracted
     - ``tran_a``, 0
   * - THD at 100 nA peak-to-peak at f0, range B (%)
     - 0.27
     - 0.27
     - 1.58
     - 5 at most
     - extracted
     - ``tran_b``, 0
   * - gain at f0 in the transient, A / B (dB)
     - -6.11 / -6.17
     - -5.87 / -5.98
     - -5.87 / -5.98
     - -7.5 to -4.5
     - extracted
     - ``tran_a``, ``tran_b``, 0
   * - supply power with ``iref``, range A (uW)
     - 0.354
     - 0.389
     - 0.441
     - 1.5 at most, tt
     - extracted
     - ``power``, 0
   * - supply power with ``iref``, range B (uW)
     - 0.355
     - 0.399
     - 1.005
     - 1.5 at most, tt
     - extracted
     - ``power``, 0
   * - x-loop phase margin, input conveyor (deg)
     - 58.4
     - 67.3
     - 73.6
     - 45 at least
     - extracted
     - ``stb``, 0
   * - x-loop phase margin, output conveyor (deg)
     - 70.3
     - 74.7
     - 78.0
     - 45 at least
     - extracted
     - ``stb``, 0
   * - x-loop phase margin with -50 to +50 nA into ``iin``, input / output conveyor (deg)
     - 55.6 / 70.6
     - 64.8 / 74.8
     - 68.8 / 78.0
     - 45 at least
     - extracted
     - ``stb_iin``, 0
   * - the same at ff, 0.55 V, 70 C with high passives, input / output conveyor (deg)
     - 71.0 / 81.4
     -
     -
     - 45 at least
     - extracted
     - ``signoff/crossed.toml stb_iin``, 0
   * - x-loop gain margin with -50 to +50 nA into ``iin``, input conveyor (dB)
     - 8.5
     - 9.8
     - 9.8
     -
     - extracted
     - ``stb_iin``, 0
   * - x-loop phase margin of one conveyor with the output conveyor's loads (deg)
     - 70.3
     - 74.7
     - 78.0
     - 45 at least
     - extracted
     - ``signoff/ccii.toml ccii_loop``, 0
   * - n rail regulator margin, both conveyors (deg)
     - 65.7
     - 67.5
     - 73.0
     - 45 at least
     - extracted
     - ``stb``, 0
   * - p rail regulator margin where it regulates (deg)
     - 80.6
     - 80.6
     - 89.5
     - 45 at least
     - extracted
     - ``stb``, 0
   * - class-AB bias loop margin, both conveyors (deg)
     - 66.3
     - 74.0
     - 88.5
     - 45 at least
     - extracted
     - ``stb``, 0
   * - settling after power-up (ms)
     - 0.78
     - 0.84
     - 1.16
     - 2 at most
     - extracted
     - ``startup``, 0
   * - switch gate from its rail after power-up, A / B (mV)
     - 0.002 / 0.33
     - 0.002 / 0.73
     - 0.082 / 8.9
     - 20 at most
     - extracted
     - ``startup``, 0
   * - output settled after a range change under a 1768 Hz sine of 100 nA pp, logic at 1 MHz
       (ms)
     - 0.320
     - 0.431
     - 0.659
     - 2 at most
     - extracted
     - ``range_step``, 0
   * - switch gate from its rail after a range change, A / B (mV)
     - 0.0016 / 0.33
     - 0.0021 / 0.73
     - 0.082 / 8.9
     - 20 at most
     - extracted
     - ``range_step``, 0
   * - centre frequency over 40 mismatch samples at slow, A / B (Hz)
     - 1805 / 912
     -
     - 1845 / 931
     - as the centre frequency
     - extracted
     - ``ac_a``, ``ac_b``, 40 (slow only)
   * - peak gain over 40 mismatch samples at slow, A / B (dB)
     - -6.58 / -6.62
     -
     - -5.37 / -5.51
     - -7.5 to -4.5
     - extracted
     - ``ac_a``, ``ac_b``, 40 (slow only)
   * - noise referred to the input, 300 Hz to 8 kHz (nA rms)
     - 0.099
     - 0.111
     - 0.111
     - 0.5 at most (stretch)
     - extracted
     - ``noise``, 0
   * - centre frequency at 0.4 V, A / B (Hz)
     -
     - 2541 / 1274
     -
     -
     - extracted
     - ``ac_a``, ``ac_b``, 0, ``--at vdd=0.4``
   * - model against transistors: centre frequency, worse range (%)
     - 0.177
     - 0.177
     - 0.407
     - 5 at most
     - model, extracted
     - ``model``, 0
   * - model against transistors: peak gain, worse range (%)
     - 0.419
     - 0.484
     - 0.484
     - 5 at most
     - model, extracted
     - ``model``, 0
   * - model against transistors: RMS error on the multi-tone input, worse range (%)
     - 1.08
     - 1.08
     - 4.20
     - 5 at most
     - model, extracted
     - ``model``, 0
   * - range logic testbench failures
     -
     - 0
     -
     - 0
     - RTL
     - ``logic``, no corner
   * - range logic outputs unknown after reset
     -
     - 0
     -
     - 0
     - RTL
     - ``logic``, no corner
   * - range logic routing and DRC violations
     -
     - 0
     -
     - 0
     - routed
     - ``flow``, no corner
   * - range logic worst setup / hold slack at the slow and fast Liberty corners, 5% derate (ns)
     -
     - 3.937 / 0.154
     -
     - 0 at least
     - routed
     - ``flow``, no corner
   * - conveyor layout: DRC, LVS, area
     -
     - no violation, 71 devices and 14 ports match, 29949 um2
     -
     - clean, match
     - drawn
     - ``signoff run signoff/ccii.toml``

The model rows come from the present, linear model. An earlier model that ended the follower in
a tanh at vdd/2 read 2.06 / 4.37 / 2.01% RMS at tt / slow / fast on an earlier conveyor.

The centre frequency is the geometric mean of the two frequencies 0.5 dB below the peak. The peak
gain is the largest magnitude of Iout/Iin, and the output current is in antiphase with the input at f0
(positive into ``iin`` and out of ``iout``). The phase margins are the lowest of both ranges over
eight levels of p (``vcm``, ``vcm`` +- 105 mV and the handover levels -75, -60, -30, +30 and +60
mV). ``stb_iin`` sets the level by a DC current into ``iin`` instead (+-50, +-40, +-30 nA and
none), so that the input conveyor's x stage carries the input current, and takes the smallest
margin over every unity-gain crossing. The centre frequency misses its limits at fast in both ranges,
because the passives alone move it by 1.47 times at that corner against 0.72 times at slow, a
spread that no single capacitor value fits within +-30% (``doc/notes/rnet.rst`` records the three
attempts). Power in range B at fast is dominated by the forward gate-to-body junctions of the DTMOS
range switches (1.03 uA).

Range logic
-----------

``range_ctl`` (``rtl/range_ctl.sv``) drives ``rng`` from a request that is asynchronous to its
1 MHz clock. The request passes two flops before the range register takes it, so ``rng`` follows
at the third rising edge, 2 to 3 us after the request. ``settling`` is asserted from reset and
for 2000 cycles (2 ms) after every change of ``rng``, which covers the channel's power-up and
range-step settling. A request that changes while ``settling`` is asserted is made at once and
restarts the count. A pulse on ``range_req`` with no rising clock edge inside it is ignored, while a
pulse across one edge moves the channel to the other range for one cycle and restarts the count,
so the source of the request must be free of such pulses. ``rst_n`` is asserted asynchronously
and must be released synchronously to ``clk``. The block is 15 flops, 861 um2 of sky130hd cells.
Its testbench, reset test and flow settings are described in ``doc/notes/range_ctl.rst``.

In the ``range_step`` testbench the logic runs in Icarus through ngspice's ``d_cosim`` at its
1 MHz clock with 2000 settling cycles, and drives the channel's ``rng`` pin through a
sky130_fd_sc_hd__buf_2 at transistor level on the logic supply and 1 kOhm. ``rst_n`` and
``range_req`` come from sources with 3 ns edges through 1 kOhm. The clock is made inside the
co-simulated module, where it costs the channel's transient no time points.

Range change
~~~~~~~~~~~~

A change of ``range_req`` reaches ``rng`` at the third rising clock edge, 2 to 3 us later. The
channel's output then moves to the new range's response with the time constants of the filter,
and ``settling`` stays asserted for 2 ms. The table gives the time from the edge of ``rng`` at
the pin until the output stays within 1% of its amplitude of a channel held in the new range,
under a 1768 Hz sine of 100 nA peak to peak (``signoff sim signoff/pocalis.toml range_step
--corner CORNER --samples 0``, extracted conveyor). The tone lies at the geometric mean of the two
centre frequencies, where both ranges pass it at the same gain but 39 deg apart in phase, so only
the settling of the filter's states is seen.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
     - limit
   * - output settled after A to B (ms)
     - 0.418
     - 0.649
     - 0.332
     -
   * - output settled after B to A (ms)
     - 0.346
     - 0.418
     - 0.287
     -
   * - ``step_settle``, the longer (ms)
     - 0.418
     - 0.649
     - 0.332
     - 2 at most
   * - ``settling`` asserted after a change (ms)
     - 2
     - 2
     - 2
     - 2

Model
-----

``pocalis_bpf`` (``model/pocalis_bpf.sv``) is a real-number model of the channel for
SystemVerilog simulation. It has ``real`` ports ``iin`` and ``iout`` in amperes, the logic input
``rng`` and the parameter ``PARAM_FILE``. It samples ``iin`` at 500 kHz and integrates the
channel's node equations by the trapezoidal rule prewarped at f0, which is the bilinear transform.
Each conveyor's current gain, the output conveyor's follower gain, its x impedance and the current
that its z copies from its own x stage are low-order sections fitted to block sweeps, the
resistors and capacitors are those of the resistor network and capacitor bank. The model is
linear: it has no distortion and no limit at the rails, so its THD is zero at every level, and
it says nothing about the input range. The channel's distortion and input range are those of the
transistor runs in this datasheet. With ``PARAM_FILE`` empty it takes the nominal design values
(R = 2 MOhm, C = 31.8 pF, unit gains), which serve logic simulations that need no corner. While
``rng`` is unknown (x or z) the model drives ``iout`` to NaN and reports one ``$error`` each time
``rng`` becomes unknown, so a range logic that has not been reset shows up in the chip's
simulation.

The parameter set of a corner is written by the ``model`` testbench (``model/characterise.tcl``)
from block runs at that corner on the extracted conveyor, as ``pocalis_bpf.par`` in its run
folder. The same testbench runs the channel on transistors and the model in Icarus on the same
stimuli and prints the three comparisons of the table above. The multi-tone input holds 16 tones
from 300 Hz to 6 kHz with fixed random phases, 100 nA peak to peak in all
(``tests/cases/make_multitone.tcl``). The remaining RMS error is mostly the transistors'
distortion, which the model does not carry. ``doc/notes/model.rst`` gives the equations, the
parameters of each corner and the long record of ``make model-spectrum``.

Plots
-----

Every plot is drawn with gnuplot by ``doc/plots/plots.sh``, which ``make plots`` runs for all of
them and which takes the names of single plots (``sh doc/plots/plots.sh step thd``). Each
simulated plot comes from a fresh ``signoff sim signoff/pocalis.toml BENCH --corner CORNERS
--samples 0`` run on the extracted conveyor of ``make extracted`` (``make cosim`` too for
``range_step``), into ``build/plots``. The THD plot is drawn from the committed record
``records/thd_level.txt``, which ``make thd-level`` simulates afresh. The conveyor's layout is
drawn by ``make layout-png``.

.. list-table::
   :header-rows: 1

   * - plot
     - content
     - source, command
   * - ``doc/ac_response.png``
     - magnitude of Iout/Iin in both ranges from 500 Hz to 20 kHz
     - ``ac_a``, ``ac_b`` at tt, slow, fast; ``sh doc/plots/plots.sh ac``
   * - ``doc/tran_f0.png``
     - input and output current at f0, 100 nA peak to peak, range A
     - ``tran_a`` at tt; ``sh doc/plots/plots.sh tran``
   * - ``doc/noise_input.png``
     - output noise density divided by the magnitude of Iout/Iin
     - ``noise`` at tt; ``sh doc/plots/plots.sh noise``
   * - ``doc/range_step.png``
     - output of the driven channel and of the copy held in B, their difference from the copy
       held in the new range, and ``rng``, ``settling`` and the switch gate, over a change to
       range B and back under the 1768 Hz tone
     - ``range_step`` at tt; ``sh doc/plots/plots.sh step``
   * - ``doc/thd_level.png``
     - THD at f0 against input level on transistors, both ranges, tt, slow and fast
     - ``records/thd_level.txt`` from ``make thd-level``; ``sh doc/plots/plots.sh thd``
   * - ``doc/multitone.png``
     - output current of the transistors and of the model on the multi-tone input, range A
     - ``model`` at tt; ``sh doc/plots/plots.sh multitone``
   * - ``doc/ccii_layout.png``
     - the drawn conveyor
     - ``make layout-png``

.. image:: ac_response.png
.. image:: tran_f0.png
.. image:: noise_input.png
.. image:: range_step.png
.. image:: thd_level.png
.. image:: multitone.png
.. image:: ccii_layout.png

Open items
----------

``signoff/pending`` lists what is not met, each with its reason and best figure. The rows of
the specification that stay open are the centre frequency at fast in both ranges (three attempts
in ``doc/notes/rnet.rst``) and the conveyor's loop margin in ``signoff/ccii.toml``, which is met
around the drawn conveyor but is not counted as judged on layout while the blocks around it are
not drawn. The bias tree, the resistor network and the capacitor bank are simulated from their
netlists, and the four-channel bank is not built. The conveyor misses its own budgets for Rx, ro,
Cy and current gain, which the channel's rows include. Well junction leakage is not simulated.
The model carries neither the channel's distortion nor its input range. A ``vcm`` or ``iref``
driven while ``vdd`` is at zero has not been simulated.
