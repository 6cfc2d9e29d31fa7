Range logic
===========

Design
------

``range_ctl`` (``rtl/range_ctl.sv``) drives the channel's ``rng`` pin from a range request. It
runs on the 1 MHz clock from the 1.8 V logic supply and is built from sky130hd cells. The request
passes two flops (``req_meta``, ``req_sync``) before the range register ``rng`` takes it. The
output ``settling`` is asserted for ``SETTLE_CYCLES`` clock cycles from reset release and from
every change of ``rng``, which at 1 MHz is the 2 ms that the channel is allowed for start-up and
for a range step. A change requested while ``settling`` is asserted is made at once and restarts
the count.

+---------------+-----------+--------------------------------------------------------------+
| port          | direction | function                                                     |
+===============+===========+==============================================================+
| ``clk``       | input     | 1 MHz clock                                                  |
+---------------+-----------+--------------------------------------------------------------+
| ``rst_n``     | input     | asynchronous reset, active low                               |
+---------------+-----------+--------------------------------------------------------------+
| ``range_req`` | input     | range request, high is range B, asynchronous to ``clk``      |
+---------------+-----------+--------------------------------------------------------------+
| ``rng``       | output    | to the channel's ``rng`` pin, high is range B                |
+---------------+-----------+--------------------------------------------------------------+
| ``settling``  | output    | high while the channel settles after reset or a range change |
+---------------+-----------+--------------------------------------------------------------+

The parameter ``SETTLE_CYCLES`` is 2000 by default.

Timing
------

+---------------------------------------------+----------------------------------------------+
| event                                       | response                                     |
+=============================================+==============================================+
| ``rst_n`` low                               | ``rng`` low (range A) and ``settling`` high  |
|                                             | at once, with or without a clock             |
+---------------------------------------------+----------------------------------------------+
| ``rst_n`` released                          | ``settling`` falls at the 2000th rising edge |
+---------------------------------------------+----------------------------------------------+
| ``range_req`` changes between two edges     | ``rng`` follows at the third rising edge     |
|                                             | (2 to 3 us later), ``settling`` is high from |
|                                             | that edge and falls 2000 edges after it      |
+---------------------------------------------+----------------------------------------------+
| pulse on ``range_req`` with no rising edge  | no response                                  |
| inside it                                   |                                              |
+---------------------------------------------+----------------------------------------------+
| pulse on ``range_req`` across one rising    | ``rng`` is in the other range for exactly    |
| edge                                        | one clock cycle, from the second edge after  |
|                                             | the one inside the pulse, and ``settling``   |
|                                             | falls 2000 edges after ``rng`` returns       |
+---------------------------------------------+----------------------------------------------+

The block does not filter the request, so a pulse caught by the first flop reaches the channel as
a range excursion of 1 us followed by a full settling time. The source of ``range_req`` must
therefore be free of such pulses.

The release of ``rst_n`` is not synchronised inside the block. At the first edge after the
release the count moves from 2000 to 1999, which changes five of its bits, so a release inside the
flops' recovery or removal window can leave any value from 1984 to 2015. The first settling time
is then between 1985 and 2016 cycles. A release synchronised to ``clk`` at the chip level gives
exactly 2000. ``rng`` and the synchroniser do not change at that edge unless a request is already
pending.

Verification
------------

``tb/run.tcl`` compiles and runs two Icarus 13 simulations (``iverilog -g2012``) in its own folder,
``$SIGNOFF_DIR/logic`` or ``build/logic``, and prints ``failures`` and ``reset_x``. A compile
error, a crash, a time-out (900 s for the testbench, 120 s for the reset test) or a missing summary
line ends it with a non-zero exit and no figure.

The testbench ``tb/range_ctl_tb.sv`` instantiates ``range_ctl`` with its default parameter and
drives the channel model ``model/pocalis_bpf.sv`` (nominal values) from ``rng``. A reference model
in the testbench keeps the request seen at every rising edge since the reset release, expects
``rng`` to equal the request seen two edges earlier, and expects ``settling`` until 2000 edges
have passed since the release or the last change of ``rng``. Both outputs are compared with it in
the middle of every clock cycle and 1 ns after every reset assertion, and any change of an output
away from a rising edge or a reset assertion is a failure. Stimulus changes at least 10 ns away
from a rising edge. Every failed comparison or directed check adds one to ``failures``.

+---------------------------+-------------------------------------------------------------------+
| case                      | directed checks                                                   |
+===========================+===================================================================+
| reset state               | range A and ``settling`` during reset, 2000 cycles of             |
|                           | ``settling`` after the release                                    |
+---------------------------+-------------------------------------------------------------------+
| range changes             | A to B and B to A, 3 edges of latency and 2000 cycles of          |
|                           | ``settling`` each                                                 |
+---------------------------+-------------------------------------------------------------------+
| channel response          | gain at 2.5 kHz and 1.25 kHz in each range against the formula    |
+---------------------------+-------------------------------------------------------------------+
| pulse between two edges   | a 500 ns pulse leaves ``rng`` and ``settling`` unchanged          |
+---------------------------+-------------------------------------------------------------------+
| pulse across one edge     | range B after 2 more edges, for 1 cycle, then 2000 cycles of      |
|                           | ``settling``                                                      |
+---------------------------+-------------------------------------------------------------------+
| requests while settling   | two changes 700 and 300 cycles apart, each with 3 edges of        |
|                           | latency, ``settling`` held throughout and 2000 cycles after the   |
|                           | last change                                                       |
+---------------------------+-------------------------------------------------------------------+
| reset during a change     | reset with the request in the first flop and again in the second  |
|                           | flop, range A at once, the pending request made 3 edges after the |
|                           | release when it is still high                                     |
+---------------------------+-------------------------------------------------------------------+
| reset during settling     | reset 1000 cycles into the count, 2000 cycles from the release    |
+---------------------------+-------------------------------------------------------------------+
| random requests           | 60 events with a fixed seed: level changes, pulses shorter or     |
|                           | longer than the period with or without an edge inside, and resets |
|                           | of 0 to 3 cycles, judged by the reference model only              |
+---------------------------+-------------------------------------------------------------------+

The channel is driven with two 50 nA tones at 2.5 kHz and 1.25 kHz, updated every 100 ns halfway
between the 100 ns marks. Once ``settling`` has fallen, ``iout`` is correlated with each tone over
1.6 ms, a whole number of periods of both. It is taken at each of its updates against the input
value it was computed from, because the model holds its output between samples (2 us at the
nominal 500 kHz) and uniform sampling would add a phase lag of about 1 degree. The complex gain must be within 0.01 of H = -jx / (1 + jx)^2, where x is the
tone's frequency over the range's f0 (2.5 kHz in range A, 1.25 kHz in range B). This is -0.5 at
the range's own f0 and -0.32 +- 0.24j an octave away, so the 2.5 kHz tone falls from 0.5 to 0.4
in magnitude when the channel moves to range B.

The reset test ``tb/range_ctl_reset_tb.sv`` holds two instances, with ``range_req`` tied low
and high. Every flop starts unknown, as Icarus starts it. ``rst_n`` is undriven until it is pulled
low at 100 ns, the clock starts 1 us later and the reset is released six cycles after that. Both
outputs of both instances are examined 1 us after the assertion (before any clock edge), in the
middle of every cycle in reset and in the 2100 cycles after the release. ``reset_x`` is the number
of those four outputs that were ever x or z. ``tb/run.tcl`` also runs the reset test on a copy of
the design with the reset of ``rng`` removed, and fails unless that copy gives a ``reset_x`` above
zero.

+------------------------+-------+------------------------------------------------------------+
| figure                 | value | command                                                    |
+========================+=======+============================================================+
| ``logic.failures``     | 0     | ``signoff sim signoff/pocalis.toml logic --corner tt``     |
+------------------------+-------+------------------------------------------------------------+
| ``logic.reset_x``      | 0     | ``signoff sim signoff/pocalis.toml logic --corner tt``     |
+------------------------+-------+------------------------------------------------------------+

The run takes about 8 s. The measured gains are within 0.0005 of the formula. The reset test on
the copy without the reset of ``rng`` gives 2.

``tests/faults/sync_bypass.patch`` feeds the range register and the count from the first
synchroniser flop. On a patched copy ``tclsh tb/run.tcl`` gives ``failures = 172``, because every
change arrives one edge early.

Flow
----

``flow/run.sh`` takes ``rtl/range_ctl.sv`` through the stock OpenROAD-flow-scripts in
``$FLOW_HOME`` for sky130hd. It copies the design, ``flow/config.mk``, ``flow/constraint.sdc``,
``flow/post_cts.tcl`` and ``flow/figures.tcl`` to ``$SIGNOFF_DIR/flow`` (or ``build/flow``), runs
the flow there with two cores and then reads the routed database with ``flow/figures.tcl``.

+----------------------------------+---------------------------------------------------------+
| setting                          | value                                                   |
+==================================+=========================================================+
| frontend                         | ``read_slang`` (``SYNTH_HDL_FRONTEND = slang``)         |
+----------------------------------+---------------------------------------------------------+
| die, core                        | 80 um by 80 um, core from 10 um to 70 um, density 0.5   |
+----------------------------------+---------------------------------------------------------+
| corners                          | ``slow`` (ss_100C_1v60) and ``fast`` (ff_n40C_1v95)     |
+----------------------------------+---------------------------------------------------------+
| hold margin                      | 0.1 ns                                                  |
+----------------------------------+---------------------------------------------------------+
| repair after the clock tree      | ``SKIP_CTS_REPAIR_TIMING = 1``, then ``post_cts.tcl``   |
|                                  | marks the tree built, rereads the constraints, repairs  |
|                                  | timing and legalises                                    |
+----------------------------------+---------------------------------------------------------+

The constraints set a 1000 ns clock on ``clk`` with 0.2 ns setup and 0.05 ns hold uncertainty, a
derate of 0.95 early and 1.05 late, a buf_4 driver on every input and 10 fF on every output. The
outputs have 200 ns of output delay (0 ns for hold) from the mean clock arrival
(``at_mean_arrival`` of ``/opt/signoff/sdc.tcl``). ``range_req`` and ``rst_n`` have no phase to
the clock, so each is bounded by a 5 ns ``set_max_delay -ignore_clock_latency`` to its flops
(setup or recovery) and has no hold or removal check. The netlist holds no conb_1, so no
placement padding is set.

``flow/figures.tcl`` loads ``6_final.odb`` with the slow and fast Liberty, rereads the
constraints with the tree built, and extracts the routed wires with the platform's OpenRCX rules.
It stops without figures unless ``check_setup`` is clean and the router's DRC report agrees with
its own count. ``violations`` is the routing DRC count plus the nets that ``check_antennas``
reports, and the slacks are the worst over both corners.

+---------------------------+-------+--------------------------------------------------------+
| figure                    | value | command                                                |
+===========================+=======+========================================================+
| ``flow.violations``       | 0     | ``signoff sim signoff/pocalis.toml flow --corner tt``  |
+---------------------------+-------+--------------------------------------------------------+
| ``flow.setup_slack_ns``   | 3.937 | ``signoff sim signoff/pocalis.toml flow --corner tt``  |
+---------------------------+-------+--------------------------------------------------------+
| ``flow.hold_slack_ns``    | 0.154 | ``signoff sim signoff/pocalis.toml flow --corner tt``  |
+---------------------------+-------+--------------------------------------------------------+

The worst setup path is the 5 ns bound from ``range_req`` to ``req_meta`` at the slow corner,
whose input delay carries the 0.46 ns clock arrival of the reference flop. The worst hold path is
``req_meta`` to ``req_sync`` at the fast corner. The block has 15 flops and 118
cells with taps and fillers, 861 um2 of cells in a 3416 um2 core. The run takes about 2 minutes.

In the channel's transient
--------------------------

``benches/range_step.sp`` runs the logic in Icarus through ngspice's ``d_cosim`` (``make cosim``
compiles ``benches/range_ctl_cosim.sv`` with ``rtl/range_ctl.sv``). The wrapper makes the 1 MHz
clock itself, with its first rising edge at 0.5 us, and keeps the 2000 settling cycles, so the
logic runs as in the product. ``rst_n`` and ``range_req`` come from SPICE sources with 3 ns edges
through 1 kOhm and one adc_bridge threshold at half the logic supply. ``rng`` leaves through a
dac_bridge, the transistor-level sky130_fd_sc_hd__buf_2 on the logic supply and 1 kOhm, and
``settling`` into 2 fF.

Icarus runs up to each analog time point, and only a change of an output shortens the analog
step, so the clock costs the transient no time points. An earlier version fed the clock from a
SPICE source with 3 ns edges. That cost about 39 time points a clock period, 2.3 hours a corner
at 1 MHz, and the logic was clocked at 20 kHz with 40 settling cycles instead.

The first run with the clock inside the wrapper failed at slow. At 6.6025 ms, where ``settling``
falls, Icarus had already advanced to the output edge when ngspice cut the analog step short of
it, and ivlng, which cannot step Icarus back, printed a time reversal error, which voids the
run. The figures of that run were those of the fixed one. The deck now places analog time
points at the four output edges of the logic (1.0025, 3.0025, 4.6025 and 6.6025 ms), and 2 us
and 0.2 us before each so that the step into an edge is short, so that no output falls inside a
step. A logic whose edges move, for example with another request time,
needs the same points moved, or the run may stop with that error.
