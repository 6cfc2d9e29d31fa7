Real-number model
=================

Design
------

``model/pocalis_bpf.sv`` is a real-number SystemVerilog model of one channel for Icarus
(``iverilog -g2012``). It samples ``iin`` on its own clock, integrates the channel's node
equations by the trapezoidal rule with the step prewarped at f0 (the bilinear transform) and
drives ``iout``. Its states are the voltages of ``p`` and ``q``, the current in the output
conveyor's x-port inductance, the Miller capacitor's voltage and the two states of each gain
section, so a change of ``rng`` changes C1 and C2 and leaves the states continuous.

.. list-table::
   :header-rows: 1

   * - port
     - type
     - function
   * - ``iin``
     - input real
     - current into x of the input conveyor, A
   * - ``rng``
     - input logic
     - high selects range B
   * - ``iout``
     - output real
     - current out of z of the output conveyor, A
   * - ``PARAM_FILE``
     - parameter string
     - characterised parameter set; empty for the nominal design values

While ``rng`` is x or z, as from a range logic that has not been reset, the model keeps its
states running in the last known range, drives ``iout`` to NaN and reports ``$error`` once each
time ``rng`` becomes unknown. It goes on as soon as ``rng`` is 0 or 1 again. Before this, an
unknown ``rng`` gave range A without a message. ``tests/model.test`` (``unknown-1`` to
``unknown-4``) runs the model in Icarus with ``rng`` at x, at z, at x until 0.8 ms and at 0.

Equations
---------

With ``iin`` into x1 and ``iout`` out of z2::

    i1           = a1(s) iin
    c1eff dvp/dt = -i1 - vp/r1eff
    vt           = f2(s) vp
    vx           = vt - zx(s) ix,           zx(s) = rx2 + s lx2/(1 + s lx2/rl2)
    ix           = (vx - vq)/r2,            c2 dvq/dt = ix
    iout         = a2(s) ix + yo(s) vx + ioff,   yo(s) = gx2 + s cm2/(1 + s rz2 cm2)

    r1eff = 1/(1/r1 + gz1 + gy2),  c1eff = c1 + cz1 + cy2

Each of ``a1``, ``f2`` and ``a2`` is a gain section k (1 + n1 s)/(1 + d1 s + d2 s^2). ``a1`` is
the input conveyor's current gain. The output conveyor is described at its x port by the open
follower gain ``f2`` and the x impedance ``zx``, and at z by the current gain ``a2`` on the x
current and the z current per x volt with x open (``yo``), which is the current of the x stage's
own output conductance and Miller branch that z copies. With every term at its nominal value
this is the biquad -a1 a2 s r1eff c2 / ((1 + s r1eff c1eff)(1 + s r2 c2)). The prewarp frequency
is 1/(2 pi sqrt(r1eff c1eff (r2 + rx2) c2)) of the selected range.

The model's testbench writes each output sample with the time of the input sample it belongs
to, so the comparisons carry no lag of the model's clock. An output held between samples in a
mixed-signal simulation lags by half a sample (1 us, 2.2 deg at 6 kHz).

Parameters
----------

.. list-table::
   :header-rows: 1

   * - name
     - meaning
     - nominal
   * - ``a1``, ``a1_n1``, ``a1_d1``, ``a1_d2``
     - input conveyor: -Iz/Ix with z held at the idle level of p, fitted over the sweep
     - 1, 0, 0, 0
   * - ``gz1``, ``cz1``
     - input conveyor: z admittance at 1 kHz
     - 0
   * - ``gy2``, ``cy2``
     - output conveyor: y admittance at the sweep point nearest 1 kHz
     - 0
   * - ``r1``, ``r2``
     - resistor network, from the admittance of a copy at 1 kHz, R1 returning to the fixture's vcm
     - 2 Mohm
   * - ``c1_a``, ``c2_a``, ``c1_b``, ``c2_b``
     - capacitor bank, from the admittance of a copy at 1 kHz in each range
     - 31.8 pF, 63.6 pF
   * - ``f2``, ``f2_n1``, ``f2_d1``, ``f2_d2``
     - output conveyor: Vx/Vy with x open, fitted over the sweep
     - 1, 0, 0, 0
   * - ``rx2``, ``lx2``, ``rl2``
     - output conveyor: x impedance with x into copies of R2 and C2, fitted over the sweep
     - 0, 0, 0
   * - ``gx2``, ``cm2``, ``rz2``
     - output conveyor: Iz/Vx with x open, fitted over the sweep
     - 0
   * - ``a2``, ``a2_n1``, ``a2_d1``, ``a2_d2``
     - output conveyor: (Iz - yo Vx)/Ix with x loaded, fitted over the sweep
     - 1, 0, 0, 0
   * - ``ioff``
     - output conveyor: idle z current with y at the idle level of p
     - 0
   * - ``sample_hz``
     - model sample rate
     - 500 kHz

The sweep is ``ac dec 20 100 20k`` (47 points). Each fit is the least-squares rational fit of
``model::fit_rational`` (Sanathanan-Koerner iteration, 12 passes). A gain section keeps its
second-order denominator when both poles lie in the left half plane and falls back to d2 = 0
otherwise. The follower gain at fast is the one section that falls back. The x impedance and
the open z current are fitted as (b0 + b1 s)/(1 + d1 s) and converted to the element values
above. A fit with a pole in the right half plane or a non-positive element stops the run.

Every parameter must be in a file, one ``name value`` a line (``#`` starts a comment). An unknown
name, a missing parameter, a line that is no name and number or a section with a pole in the
right half plane stops the simulation with ``$fatal``. Icarus 13 cannot pass a parameter of an enclosing module on to ``PARAM_FILE``, so the
model's testbench (``model/pocalis_bpf_tb.sv``) takes the file as the macro ``PARAM_FILE``.

Characterisation
----------------

``model/characterise.tcl`` is the command of the ``model`` bench in ``signoff/pocalis.toml``. At
each corner it simulates, with the header and netlists that signoff supplies (the extracted
conveyor):

- the blocks (``blocks.sp``): copies of ``rnet`` and ``capbank`` driven by their own sources; the
  input conveyor with x fed through the 100 Mohm and 1 pF source and z held at the idle level of
  p; the output conveyor with y driven at that level, x into copies of R2 and C2 and z into the
  channel's load, and a second copy with x open; one bias tree feeds all three. The idle level of
  p is vcm plus the input conveyor's z current times R1. Both conveyors are swept over
  ``ac dec 20 100 20k``.
- the channel (``channel_a``, ``channel_b``): ``pocalis_ch`` with the testbenches' fixture, AC from
  500 Hz to 20 kHz at 50 points a decade, then a 13 ms transient on the multi-tone input.
- the model in Icarus on the parameter file it wrote, with a 10 nA sine at each frequency of the
  AC sweep (1.5 ms to settle, then at least 1 ms of whole periods), and on the multi-tone record.

f0 and the peak gain of both come from ``meas::bandpass``. The model's response at each tone is
taken by a least-squares fit of a cosine, a sine and a constant to input and output. The
figures are the worse of the two ranges: ``f0_err_pct`` and ``gain_err_pct`` (linear magnitude)
against the transistor value, and ``rms_err_pct``, the RMS of model minus transistor output over
the RMS of the transistor output in the last 10 ms period (3 to 13 ms). The script checks that
the channel's input current matches the multi-tone record within 1% RMS.

The multi-tone input (``tests/cases/make_multitone.tcl``, written into the run folder) holds 16
tones from 300 Hz to 6 kHz, log spaced on a 100 Hz grid, with phases from seed 2437, scaled to
100 nA peak to peak. The channel is driven by 16 SIN sources. The same input as a PWL source
(``multitone.pwl``) is written too, but ngspice breaks its step at every corner and the transient
takes four times as long.

The run folder keeps ``pocalis_bpf.par``, the conveyor sweeps (``conveyor_in_sweep.dat``,
``conveyor_out.dat``), ``ac_a.dat`` and ``ac_b.dat`` (transistors,
``frequency hr hi``), ``model_ac_a.dat`` and ``model_ac_b.dat`` (model, same columns),
``multitone_a.dat`` and ``multitone_b.dat`` (``time iin iout model`` on the transistor's 5 us grid)
and ``summary.txt``.

Results
-------

The limit is 5% for each figure at every corner. Three versions of the model were run, each at
every corner with the command given.

Attempt 1 took every conveyor figure at 1 kHz: the current gains as a magnitude with a phase
lead, the output conveyor's x port as ``rx2 + s lx2`` with the follower gain taken as one, and its
own x admittance from 1 and 4 kHz. Attempt 2 fits the gain sections, the
x impedance and the open z current over the sweep, adds the open follower gain ``f2`` (0.983 at
slow and 1.009 at fast, with 12 deg of lag at 5 kHz at slow), and returns R1 to the fixture's vcm
as in the channel, which adds the 10 kohm of the vcm source to R1. Attempt 3, the present model,
is attempt 2 without the tanh (see Distortion).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - attempt 1, ``f0_err_pct``
     - 0.839
     - 2.97
     - 4.998
   * - attempt 1, ``gain_err_pct``
     - 1.866
     - 2.486
     - 5.776 (missed)
   * - attempt 1, ``rms_err_pct``
     - 2.66
     - 8.396 (missed)
     - 9.126 (missed)
   * - attempt 1, run time (s)
     - 187
     - 276
     - 187
   * - attempt 2, ``f0_err_pct``
     - 0.146
     - 0.2238
     - 0.2507
   * - attempt 2, ``gain_err_pct``
     - 0.5634
     - 0.7561
     - 0.4953
   * - attempt 2, ``rms_err_pct``
     - 2.06
     - 4.368
     - 2.009
   * - attempt 2, run time (s)
     - 200
     - 292
     - 217

Attempt 1 ran as ``signoff sim signoff/pocalis.toml model --corner CORNER --out
build/h_model_CORNER``, attempt 2 as ``signoff sim signoff/pocalis.toml model --corner CORNER
--out build/h_model2_CORNER_1``. The run times are those in ``summary.txt``.

Attempt 3 is the present, linear model (see Distortion), run as ``signoff sim
signoff/pocalis.toml model --corner CORNER --samples 0 --out build/model_CORNER``:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - attempt 3, ``f0_err_pct``
     - 0.2171
     - 0.3318
     - 0.2884
   * - attempt 3, ``gain_err_pct``
     - 0.4925
     - 0.6226
     - 0.4601
   * - attempt 3, ``rms_err_pct``
     - 0.7727
     - 4.308
     - 1.384
   * - attempt 3, RMS error, A / B (%)
     - 0.77 / 0.38
     - 4.31 / 3.00
     - 1.38 / 0.79
   * - attempt 3, run time (s)
     - 110
     - 142
     - 89

Without the tanh the RMS error falls at tt and fast, where the tanh at vdd/2 added distortion
that the transistors do not have, and stays near 4.3% in range A at slow, where the transistors'
own distortion is the largest (3.3% THD at 100 nA pp).

Details of attempt 2, from ``summary.txt`` of the same runs:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - f0, A / B, transistors (Hz)
     - 2576.7 / 1269.3
     - 1836.4 / 912.7
     - 3782.1 / 1844.5
   * - f0, A / B, model (Hz)
     - 2572.9 / 1270.9
     - 1832.8 / 914.8
     - 3772.7 / 1844.6
   * - peak gain, A / B, transistors (dB)
     - -5.523 / -6.013
     - -5.715 / -6.181
     - -5.464 / -6.024
   * - peak gain, A / B, model (dB)
     - -5.573 / -6.036
     - -5.781 / -6.187
     - -5.507 / -6.055
   * - RMS error on the multi-tone, A / B (%)
     - 2.06 / 1.18
     - 4.37 / 2.36
     - 2.01 / 1.42

The remaining RMS error is mostly not linear. A spectrum of model minus transistors over the
last period of ``multitone_a.dat`` at slow puts 2.7% at the tones and 3.4% between them, where
only the transistors' distortion lies, which the model does not carry (see Distortion). At fast
the two parts are 1.5% and 1.4%.

Per-corner parameters of attempt 2, from ``pocalis_bpf.par`` of the same runs:

.. list-table::
   :header-rows: 1

   * - name
     - tt
     - slow
     - fast
   * - ``a1``
     - 0.97261
     - 0.97475
     - 0.97136
   * - ``a1_n1``, ``a1_d1`` (us)
     - 7.898, 6.466
     - 11.318, 9.904
     - 5.908, 4.564
   * - ``a1_d2`` (us^2)
     - 9.321
     - 15.163
     - 7.196
   * - ``f2``
     - 0.99978
     - 0.98298
     - 1.00916
   * - ``f2_n1``, ``f2_d1`` (us)
     - 7.832, 11.785
     - 10.246, 17.538
     - -0.481, 2.458
   * - ``f2_d2`` (us^2)
     - 25.963
     - 54.089
     - 0.000
   * - ``a2``
     - 0.97144
     - 0.97304
     - 0.97113
   * - ``a2_n1``, ``a2_d1`` (us)
     - 5.398, 3.804
     - 7.833, 6.120
     - 4.139, 2.566
   * - ``a2_d2`` (us^2)
     - 1.172
     - 0.742
     - 0.331
   * - ``r1``, ``r2`` (Mohm)
     - 2.0001, 1.9901
     - 2.4645, 2.4546
     - 1.5416, 1.5317
   * - ``gz1``, ``gy2`` (nS)
     - 11.256, 0.012
     - 12.706, -0.127
     - 9.898, 0.157
   * - ``cz1``, ``cy2`` (fF)
     - 60.5, 331.0
     - 64.7, 438.4
     - 56.8, 340.7
   * - ``c1_a`` = ``c2_a`` (pF)
     - 32.124
     - 36.064
     - 28.396
   * - ``c1_b`` = ``c2_b`` (pF)
     - 63.639
     - 71.435
     - 56.257
   * - ``rx2`` (kohm), ``lx2`` (H)
     - 36.5, 4.291
     - 61.5, 6.121
     - 73.8, 3.677
   * - ``rl2`` (Mohm)
     - 1.043
     - 0.925
     - 1.215
   * - ``gx2`` (nS), ``cm2`` (pF)
     - 11.264, 2.815
     - 12.557, 3.141
     - 9.810, 2.588
   * - ``rz2`` (Mohm)
     - 1.121
     - 1.283
     - 0.643
   * - ``ioff`` (nA)
     - 0.4186
     - 0.3185
     - 0.4443
   * - ``vclip`` (V), removed in attempt 3
     - 0.250
     - 0.225
     - 0.275

``f2_d2`` is zero at fast, where the second-order fit of the follower gain put a pole in the
right half plane. ``vclip`` reached its bound of vdd/2 at every corner: the open follower stays
within 2.5 mV of y over +-150 mV, so the soft limit stands for the rails only.

Distortion
----------

The model is linear. It carries neither the channel's distortion nor a limit at the rails: its
THD is zero at every level, and its output grows with the input without bound. A simulation
that needs the channel's distortion, its input range or its behaviour near the rails must use the
transistors. The channel's THD against level and its input range at each corner are recorded
from transistor runs by ``make thd-level`` (``records/thd_level.txt``) and given in the datasheet.

Attempt 2 ended the follower in a tanh, ``vclip tanh(vp/vclip)``, with ``vclip`` fitted to the
open follower's DC transfer over +-150 mV by a search up to vdd/2. The search ended on that
limit at every corner without a warning, because the open follower stays within 2.5 mV of y over
the sweep, so the tanh stood for the rails and not for the follower. Its THD at 100 nA peak to
peak was 0.84% in range A at tt against the transistors' 0.63%, and about a third of the
transistors' 3.30% at slow, and the datasheet plotted it as the channel's. At slow the
transistors' distortion comes mostly from the output conveyor's follower over the swing of P,
where its two input halves hand over (``doc/notes/ccii.rst``), so it follows the conveyor's
design rather than a rail limit. Attempt 3 removed the tanh, its parameter and the follower's
DC sweep from the characterisation (30 parameters).

Long record
-----------

``make model-spectrum`` runs the ``model`` bench afresh at tt into ``build/model_tt``, so that
no parameter file of an older model or conveyor is used, and then the model alone on its
parameters under ``build/model_spectrum``. It is not part of CI. The figures below come from one
run of ``make model-spectrum`` on attempt 3 (``model tt: f0_err_pct=0.2171, gain_err_pct=0.4925,
rms_err_pct=0.7727``).

``make model-spectrum`` repeats the last period of the multi-tone input 25 times, drops the first
8 periods and takes the amplitude at every multiple of 100 Hz to 10 kHz over the next 16 with
``meas::harmonics`` (``spectrum_a.dat``, ``spectrum_b.dat``: ``frequency input output``, peak
amplitudes). Every tone has 6.59 nA at the input, 18.6 nA RMS in all. The largest output tone is
3.47 nA in range A (2700 Hz) and 3.29 nA in range B (1200 Hz). Every bin between the tones is
below 1e-10 nA, as a linear model gives. Attempt 2, with its tanh, put up to 0.034 nA there.
