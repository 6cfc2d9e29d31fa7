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
quiescent current (25 nA) is set from ``iref`` by a replica loop. The blocks are described in
``doc/notes/``: ``ccii.rst``, ``bias_tree.rst``, ``rnet.rst``, ``capbank.rst`` and
``range_ctl.rst``. The model is described in ``doc/notes/model.rst``.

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

Electrical characteristics
--------------------------

Every figure comes from one ``signoff sim`` run of the testbench named in the last column, at
the corners tt, slow and fast with no mismatch unless a sample count is given, in the form
``signoff sim CONFIG BENCH --corner tt,slow,fast --samples N``. The configuration is
``signoff/pocalis.toml`` unless another is named. The source says what was simulated: *extracted*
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
     - 1836
     - 2577
     - 3782
     - 1750 to 3250
     - extracted
     - ``ac_a``, 0
   * - centre frequency, range B (Hz)
     - 913
     - 1269
     - 1844
     - 875 to 1625
     - extracted
     - ``ac_b``, 0
   * - centre frequency against the formula of the drawn R and C, A / B (%)
     -
     - 3.5 / 1.0
     -
     - 10 at most, tt
     - extracted
     - ``ac_a``, ``ac_b``, 0
   * - peak current gain, range A (dB)
     - -5.71
     - -5.52
     - -5.46
     - -7.5 to -4.5
     - extracted
     - ``ac_a``, 0
   * - peak current gain, range B (dB)
     - -6.18
     - -6.01
     - -6.01
     - -7.5 to -4.5
     - extracted
     - ``ac_b``, 0
   * - THD at 100 nA peak-to-peak at f0, range A (%)
     - 0.63
     - 0.63
     - 3.30
     - 5 at most
     - extracted
     - ``tran_a``, 0
   * - THD at 100 nA peak-to-peak at f0, range B (%)
     - 0.22
     - 0.22
     - 1.84
     - 5 at most
     - extracted
     - ``tran_b``, 0
   * - gain at f0 in the transient, A / B (dB)
     - -5.81 / -6.29
     - -5.55 / -6.03
     - -5.44 / -5.99
     - -7.5 to -4.5
     - extracted
     - ``tran_a``, ``tran_b``, 0
   * - supply power with ``iref``, range A (uW)
     - 0.326
     - 0.390
     - 0.501
     - 1.5 at most, tt
     - extracted
     - ``power``, 0
   * - supply power with ``iref``, range B (uW)
     - 0.326
     - 0.401
     - 1.065
     - 1.5 at most, tt
     - extracted
     - ``power``, 0
   * - x-loop phase margin, input conveyor (deg)
     - 54.6
     - 59.2
     - 77.3
     - 45 at least
     - extracted
     - ``stb``, 0
   * - x-loop phase margin, output conveyor (deg)
     - 79.8
     - 89.8
     - 93.0
     - 45 at least
     - extracted
     - ``stb``, 0
   * - x-loop phase margin of one conveyor with the output conveyor's loads (deg)
     - 79.9
     - 89.9
     - 98.3
     - 45 at least
     - extracted
     - ``signoff/ccii.toml ccii_loop``, 0
   * - n rail regulator margin, both conveyors (deg)
     - 87.6
     - 87.6
     - 95.1
     - 45 at least
     - extracted
     - ``stb``, 0
   * - p rail regulator margin where it regulates (deg)
     - 94.1
     - 96.9
     - 96.9
     - 45 at least
     - extracted
     - ``stb``, 0
   * - class-AB bias loop margin, both conveyors (deg)
     - 69.1
     - 75.7
     - 87.7
     - 45 at least
     - extracted
     - ``stb``, 0
   * - settling after power-up (ms)
     - 0.87
     - 0.87
     - 1.18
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
   * - settling after a range change (ms)
     - 0
     - 0
     - 0
     - 2 at most
     - extracted
     - ``range_step``, 0
   * - switch gate from its rail after a range change, A / B (mV)
     - 0.0006 / 0.33
     - 0.0019 / 0.73
     - 0.082 / 8.9
     - 20 at most
     - extracted
     - ``range_step``, 0
   * - centre frequency over 40 mismatch samples at slow, A / B (Hz)
     - 1811 / 907
     -
     - 1862 / 921
     - as the centre frequency
     - extracted
     - ``ac_a``, ``ac_b``, 40 (slow only)
   * - peak gain over 40 mismatch samples at slow, A / B (dB)
     - -6.59 / -7.08
     -
     - -5.16 / -5.64
     - -7.5 to -4.5
     - extracted
     - ``ac_a``, ``ac_b``, 40 (slow only)
   * - noise referred to the input, 300 Hz to 8 kHz (nA rms)
     - 0.058
     - 0.058
     - 0.094
     - 0.5 at most (stretch)
     - extracted
     - ``noise``, 0
   * - centre frequency at 0.4 V, A / B (Hz)
     -
     - 2569 / 1262
     -
     - as the centre frequency (stretch, tt)
     - extracted
     - ``ac_a``, ``ac_b``, 0, ``--at vdd=0.4``
   * - model against transistors: centre frequency, worse range (%)
     - 0.146
     - 0.146
     - 0.251
     - 5 at most
     - model, extracted
     - ``model``, 0
   * - model against transistors: peak gain, worse range (%)
     - 0.495
     - 0.563
     - 0.756
     - 5 at most
     - model, extracted
     - ``model``, 0
   * - model against transistors: RMS error on the multi-tone input, worse range (%)
     - 2.01
     - 2.06
     - 4.37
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
     - no violation, 71 devices and 14 ports match, 28233 um2
     -
     - clean, match
     - drawn
     - ``signoff run signoff/ccii.toml``

The centre frequency is the geometric mean of the two frequencies 0.5 dB below the peak. The peak
gain is the largest magnitude of Iout/Iin, and the output current is in antiphase with the input at f0
(positive into ``iin`` and out of ``iout``). The phase margins are the lowest of both ranges with
p at ``vcm`` and ``vcm`` +- 105 mV. The centre frequency misses its limits at fast in both ranges,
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

In the ``range_step`` testbench the logic runs in Icarus through ngspice's ``d_cosim`` and drives
the channel's ``rng`` pin through a sky130_fd_sc_hd__buf_2 at transistor level on the logic supply
and 1 kOhm. There it is clocked at 20 kHz with 40 settling cycles, which keeps the 2 ms of
``settling``, because each clock edge costs the channel's transient about 20 time points and a run
at 1 MHz would take about 2.3 hours a corner. The testbench and the flow time the logic at 1 MHz.

Model
-----

``pocalis_bpf`` (``model/pocalis_bpf.sv``) is a real-number model of the channel for
SystemVerilog simulation. It has ``real`` ports ``iin`` and ``iout`` in amperes, the logic input
``rng`` and the parameter ``PARAM_FILE``. It samples ``iin`` at 500 kHz and integrates the
channel's node equations by the trapezoidal rule prewarped at f0, which is the bilinear transform.
Each conveyor's current gain, the output conveyor's follower gain, its x impedance and the current
that its z copies from its own x stage are low-order sections fitted to block sweeps, the
resistors and capacitors are those of the resistor network and capacitor bank, and the output
ends in a tanh limit at the rails. With ``PARAM_FILE`` empty it takes the nominal design values
(R = 2 MOhm, C = 31.8 pF, unit gains), which serve logic simulations that need no corner.

The parameter set of a corner is written by the ``model`` testbench (``model/characterise.tcl``)
from block runs at that corner on the extracted conveyor, as ``pocalis_bpf.par`` in its run
folder. The same testbench runs the channel on transistors and the model in Icarus on the same
stimuli and prints the three comparisons of the table above. The multi-tone input holds 16 tones
from 300 Hz to 6 kHz with fixed random phases, 100 nA peak to peak in all
(``tests/cases/make_multitone.tcl``). The remaining RMS error is mostly the transistors'
distortion, which the model does not carry below the rails. ``doc/notes/model.rst`` gives the
equations, the parameters of each corner and the long records of ``make model-thd`` and
``make model-spectrum``.

Plots
-----

The plots are drawn by ``make plots`` (``doc/plots/plots.sh``), which runs the testbenches
named below with ``signoff sim`` at the corners given and draws from their data with gnuplot. The
conveyor's layout is drawn by ``make layout-png``.

.. list-table::
   :header-rows: 1

   * - plot
     - content
     - testbench, corners
   * - ``doc/ac_response.png``
     - magnitude of Iout/Iin in both ranges from 500 Hz to 20 kHz
     - ``ac_a``, ``ac_b``, tt, slow, fast
   * - ``doc/tran_f0.png``
     - input and output current at f0, 100 nA peak to peak, range A
     - ``tran_a``, tt
   * - ``doc/noise_input.png``
     - output noise density divided by the magnitude of Iout/Iin
     - ``noise``, tt
   * - ``doc/range_step.png``
     - p, q, the switch gate, ``rng`` and ``settling`` over a change to range B and back
     - ``range_step``, tt
   * - ``doc/model_thd.png``
     - THD of the model at its f0 against input level, both ranges
     - ``model`` at tt, then ``model/records.tcl thd``
   * - ``doc/multitone.png``
     - output current of the transistors and of the model on the multi-tone input, range A
     - ``model``, tt
   * - ``doc/ccii_layout.png``
     - the drawn conveyor
     - ``make layout-png``

.. image:: ac_response.png
.. image:: tran_f0.png
.. image:: noise_input.png
.. image:: range_step.png
.. image:: model_thd.png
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
