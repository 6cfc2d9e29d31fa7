Resistor network and channel testbenches
========================================

Resistor network
----------------

``rnet`` holds R1 (``p`` to ``vcm``) and R2 (``x2`` to ``q``), each four ``res_xhigh_po``
segments whose simulated length carries ``xhigh_tcf``. Its sizing, its spread over the corners, the
recorded f0 attempts and the operating-point start of the testbenches are described in ``rnet.rst``.
Because ngspice gives the body of ``res_xhigh_po`` no thermal noise, the noise testbench adds the
thermal noise of R1 and R2 itself.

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
       switch gate voltage in range A from 0.1 ms after the ramp on, and ``gate_b_mv`` the largest
       drop of the gate below ``vdd`` in range B over the same window. The driver needs some
       microseconds to follow the ramp at slow, so the window starts after it.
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
over the band (71 pA referred to the input at a gain of one half).

Measured figures
----------------

The figures below come from ``signoff sim signoff/pocalis.toml BENCH --corner CORNER --samples 0``
on the schematics of the first complete set of cells. They record that set and move with every change
of a cell. Runtimes are for one run at tt, including the 0.4 V point where a row asks for it.

.. list-table::
   :header-rows: 1

   * - testbench
     - figure
     - tt
     - slow
     - fast
     - runtime at tt
   * - ``ac_a``
     - ``f0_hz``, ``peak_db``, ``f0_err_pct``
     - 2560, -5.31, 2.8
     - 1841, -5.35, 2.4
     - 3749, -5.29, 2.5
     - 1.7 s (two runs)
   * - ``ac_b``
     - ``f0_hz``, ``peak_db``, ``f0_err_pct``
     - 1275, -5.62, 1.4
     - 920, -5.64, 1.4
     - 1851, -5.68, 0.2
     - 1.6 s (two runs)
   * - ``tran_a``
     - ``thd_pct``, ``gain_db``
     - 0.42, -5.30
     - 12.9, -5.46
     - 1.58, -5.30
     - 9.6 s
   * - ``tran_b``
     - ``thd_pct``, ``gain_db``
     - 0.12, -5.61
     - 9.2, -5.69
     - 1.13, -5.68
     - 8.5 s
   * - ``power``
     - ``uw`` in range A, range B
     - 0.248, 0.264
     - 0.212, 0.213
     - 0.286, 1.083
     - 2.3 s
   * - ``startup``
     - ``settle_ms``, ``gate_a_mv``, ``gate_b_mv``
     - 0.85, 0.0021, 1.14
     - 1.21, 0.00217, 0.508
     - 0.59, 0.0821, 12.7
     - 4.0 s
   * - ``range_step``
     - ``step_settle_ms``, ``gate_b_mv``, ``gate_a_mv``
     - 0, 1.14, 0.002
     - 0, 0.51, 0.001
     - 0, 12.7, 0.08
     - 3.9 s
   * - ``noise``
     - ``in_rms_na``
     - 0.051
     - 0.048
     - 0.057
     - 1.4 s

In this set f0 at fast (3749 Hz in range A, 1851 Hz in range B) and the THD of both ranges at slow
miss the specification's limits. The startup gate figures start 0.1 ms after the ramp, because at slow the
gate needs about 12 us after the ramp to come within 20 mV of ``vdd``. In
``range_step`` neither step moves ``p`` or ``q`` by more than 0.1 mV, because the bottom plates of the
switched capacitors sit within 0.1 mV of ground in range A (held by the off switches).
