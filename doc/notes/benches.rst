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
     - three copies of the channel, each with its own source, load, ``vcm`` and ``iref``, under a
       1768 Hz sine of 100 nA pp from time zero. The driven copy takes ``rng`` from the range
       logic in Icarus (1 MHz clock inside the co-simulated module, 2000 settling cycles) through
       sky130_fd_sc_hd__buf_2 and 1 kOhm, with the range requested at 1 ms and released at
       4.6 ms; the other two are held in range A and range B through 1 kOhm. End at 8.2 ms.
     - ``step_settle_ms``, the longer of the two times from the edge of ``rng`` at the pin until
       the driven output stays within 1% of the output amplitude of the copy held in the new
       range (the amplitude over the last millisecond of that range). ``floor_pct`` is the
       largest difference from the copy held in A before the first change, which must stay
       below 0.2%. ``gate_b_mv`` (drop below ``vdd``) and ``gate_a_mv`` (gate level) are the
       worst values over the last millisecond of each range, ``settling_ms`` the longer time
       for which ``settling`` stays asserted after a change of ``rng``.
   * - ``noise``
     - range A. ``.noise`` of the voltage across the load from 300 Hz to 8 kHz, and an AC run on the
       same points.
     - ``in_rms_na``: the load current noise (output noise voltage over the load impedance from the
       AC run), integrated over the band and divided by the peak of abs(H) in that band.

A deck stops with an ngspice error when a measure that later lines use finds nothing, or when a
drawn passive or the idle power reads zero or negative. Every measure result is set to zero before
its ``meas`` and tested afterwards, because a failed ``meas`` keeps its old value.

In the first run of the present ``range_step`` the measure of the floor was written on an
expression, ``max abs(diff_a)``, which ``meas`` does not take, so it failed and kept its start
value of zero, and the floor check passed without a figure. The differences are now vectors of
their own, and every such start value is one that fails its check (the floor starts at 1 A).

Two benches outside the sign-off configuration serve the datasheet. ``pins_dc``
(``records/records.toml``) ramps the current into ``iin`` from 0 to -100 nA and on to +100 nA,
the voltage forced on ``iout`` of a second copy from ``vdd``/2 to ground and on to ``vdd``, and
``rng`` of a third copy from ground to the logic supply, each over 60 ms. A first version used
``.dc`` sweeps, but with ``noopiter`` every point of a sweep starts with gmin stepping, and the
tt run had not finished after ten minutes; the ramps take 80 s. Its first crossover figure was
taken above the supply current with ``rng`` low, so at fast it held range B's 1.03 uA of switch
junction current; it is now taken above the larger of the two settled currents. ``make
thd-level`` runs ``tran_a`` and ``tran_b`` with their ``in_pp`` parameter at 100, 150, 200 and
300 nA pp through ``signoff sim --at`` and gathers signoff's ``values.csv`` with
``tcl/thd_level.tcl``, whose tests (``tests/thd_level.test``) caught an integer division in the
interpolation of the input range.

The noise testbench measures R1 and R2 on a copy of ``rnet`` at the operating point, sets two plain
resistors to those values and injects their short-circuit noise current across R1 and R2 through
current-controlled current sources. The load's own thermal noise is left out, since the kit's model
gives none. At 27 C a real 100 kOhm load would add 0.41 pA/rtHz, or 36 pA rms at the output
over the band (71 pA referred to the input at a gain of one half).

Measured figures
----------------

The figures of every testbench at tt, slow and fast, on the extracted conveyor, are in the
results table of ``README.md`` with the command of each run. Two of them need a word. The start-up
gate figures start 0.1 ms after the ramp, so that they judge the settled switch gate and not the
ramp itself. The tone of ``range_step`` lies at the geometric mean of the two centre
frequencies, where both ranges pass it at the same gain, 0.5 dB below the peak, but 39 deg apart
in phase. The output therefore keeps its amplitude over a change, and the difference from the
held copy is the decay of the states alone. The earlier version of this bench had no input
signal, so ``p`` and ``q`` moved less than 0.03 mV at a change and ``step_settle_ms`` read 0: a
check that could not fail. The deck stops if the two ranges give the same output, if the held
copies carry no tone, or if the driven channel is off the copy held in A before the change.
