Resistor network and channel testbenches
========================================

Resistor network
----------------

``rnet`` holds R1 (``p`` to ``vcm``) and R2 (``x2`` to ``q``). Each resistor is four equal
``sky130_fd_pr__res_xhigh_po`` segments, 0.35 um wide and 67.825 um drawn, with the body on ``vss``.
The segments of R1 and R2 alternate in the netlist so that the layout can interleave them, and the two
resistors are built from identical segments. Each of ``p``, ``x2`` and ``q`` carries an estimated wire
load of one 2 um by 2 um MIM capacitor (about 9 fF).

The segment length was found by simulating four segments in series with the kit's model at tt and
``xhigh_tcf`` = 1, which gives 1.99998 MOhm. The heads, the effective width and the current-crowding
term of the model make this differ from a count of squares. Every segment scales its simulated length
by ``xhigh_tcf``, because ngspice drops the temperature coefficient of the resistor body.

.. list-table:: R1 and R2 at the corners (terminals at vdd/2, 1 mV across)
   :header-rows: 1

   * - corner
     - xhigh_tcf
     - R1 = R2
   * - tt
     - 0.99507
     - 1.9901 MOhm
   * - slow
     - 1.06719
     - 2.4546 MOhm
   * - fast
     - 0.90107
     - 1.5317 MOhm

The body of ``res_xhigh_po`` is an expression resistor, and ngspice gives such a resistor no thermal
noise. A 2 MOhm network in a ``.noise`` run shows only the heads' noise (about 2 nV/rtHz across the
resistor, against 182 nV/rtHz for 2 MOhm). The noise testbench therefore adds the thermal noise of R1
and R2 itself.

Common fixture
--------------

Every testbench instantiates the top cell as ``xdut vdd vss vcm iref iin iout rng pocalis_ch`` and
surrounds it with the same sources and loads.

.. list-table::
   :header-rows: 1

   * - pin
     - connection
   * - ``vdd``
     - source at ``{vdd}``
   * - ``vcm``
     - source at ``{vdd}/2`` through 10 kOhm, 10 pF to ground
   * - ``iref``
     - 50 nA source from ``vdd`` into the pin, 1 GOhm in parallel
   * - ``rng``
     - 0 V (range A) or ``{vdig}`` (range B) through 1 kOhm, edges of 1 us where it changes
   * - ``iin``
     - current source from ground with 100 MOhm and 1 pF to ``vcm``, then a 0 V sense source
       ``vin`` into the pin
   * - ``iout``
     - 0 V sense source ``vout`` into a 100 kOhm ``res_xhigh_po`` (13.59 um drawn, scaled by
       ``xhigh_tcf``) to ``vcm``, with 1 pF across it

The input current is the current in ``vin`` and the output current is the current in ``vout``, so
H = Iout/Iin is taken pin to pin.

Testbenches
-----------

.. list-table::
   :header-rows: 1

   * - testbench
     - stimulus and analysis
     - figures and files
   * - ``ac_a``, ``ac_b``
     - operating point, then AC from 500 Hz to 20 kHz at 50 points per decade in range A or B.
       A copy of ``rnet`` and a copy of ``capbank`` (with the same ``rng``) are driven by their own
       sources, and R1, R2, C1 and C2 are read from the admittance at 500 Hz.
     - ``ac.dat`` (``frequency hr hi``), ``passives.dat`` (``r1``, ``r2``, ``c1``, ``c2``).
       ``tcl/post_ac.tcl`` prints ``f0_hz``, ``peak_db``, ``f0_err_pct`` and ``f0_phase_hz``.
   * - ``tran_a``, ``tran_b``
     - AC sweep as above, f0 as the geometric mean of the two frequencies 0.5 dB below the peak
       (ngspice ``meas``), then a 100 nA peak-to-peak sine at that f0 for 15 periods. The
       maximum step is period/800 and the result is linearized at period/400.
     - ``tran.dat`` (``time iin iout``), ``stim.dat`` (``freq``, ``settle`` = five periods).
       ``tcl/post_tran.tcl`` prints ``thd_pct`` and ``gain_db`` over the ten periods after ``settle``.
   * - ``power``
     - idle transient of 6 ms in range A, then again in range B.
     - ``uw``, once per range: the mean from 4 to 6 ms of the power drawn from ``vdd`` (which
       includes ``iref``) plus the power delivered by the ``vcm`` source.
   * - ``startup``
     - ``vdd``, ``vcm`` and ``iref`` ramp from zero in 10 us, ``rng`` is static, 5 ms from zero
       initial conditions, in each range.
     - ``settle_ms``, the later range's time after the ramp until the supply current stays within
       1% and ``p`` and ``q`` within 2 mV of their values at 5 ms. ``gate_a_mv`` is the highest
       switch gate voltage in range A after the ramp, and ``gate_b_mv`` the largest drop of the
       gate below ``vdd`` in range B after the ramp.
   * - ``range_step``
     - operating point in range A, ``rng`` to B at 0.2 ms and back to A at 4.2 ms, end at 8.2 ms.
     - ``step_settle_ms``, the longer of the two times until ``p`` and ``q`` stay within 2 mV of
       their mean over the last 0.1 ms of that range. ``gate_b_mv`` (drop below ``vdd``) and
       ``gate_a_mv`` (gate level) are the worst values over the last millisecond of each range.
   * - ``noise``
     - range A. ``.noise`` of the voltage across the load from 300 Hz to 8 kHz, and an AC run on the
       same points.
     - ``in_rms_na``: the load current noise (output noise voltage over the load impedance from the
       AC run), integrated over the band and divided by the peak of abs(H) in that band.

A deck stops with an ngspice error when a measure that later lines use finds nothing, or when a
drawn passive or the idle power reads zero or negative. Every measure result is set to zero before
its ``meas`` and tested afterwards, because a failed ``meas`` keeps its old value.

The noise testbench measures R1 and R2 on a copy of ``rnet`` at the operating point, sets two plain
resistors to those values and injects their short-circuit noise current across R1 and R2 through
current-controlled current sources. The load's own thermal noise is left out, since the kit's model
gives none. At 27 C a real 100 kOhm load would add 0.41 pA/rtHz, or 36 pA rms at the output
over the band (72 pA referred to the input at a gain of one half).

Measured figures
----------------
