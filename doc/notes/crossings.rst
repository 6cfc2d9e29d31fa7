Crossed corners
===============

The sign-off corners pair process, supply, temperature and passives in one direction each (tt,
slow, fast). The crossings of the specification's ranges are run outside sign-off from
``crossings/crossings.toml``, which includes ``signoff/pocalis.toml`` and adds four corners. Each
carries the res_xhigh_po factor ``xhigh_tcf`` of its own temperature and sheet resistance, because
``--at temp=`` alone would keep the corner's own factor. The fourth, fast_rc_high, is also a
configuration of its own in CI, ``signoff/crossed.toml``, which holds the x loops of ``stb_iin``
to 45 deg there.

+-----------------------+---------+---------+------+--------------+------------+
| corner                | process | vdd (V) | T    | R and C      | xhigh_tcf  |
+=======================+=========+=========+======+==============+============+
| slow_rc_low           | ss      | 0.45    | 0 C  | low          | 1.05969    |
+-----------------------+---------+---------+------+--------------+------------+
| fast_hot_supply_low   | ff      | 0.45    | 70 C | high         | 0.88757    |
+-----------------------+---------+---------+------+--------------+------------+
| fast_cold_rc_low      | ff      | 0.55    | 0 C  | low          | 1.05969    |
+-----------------------+---------+---------+------+--------------+------------+
| fast_rc_high          | ff      | 0.55    | 70 C | high         | 0.88757    |
+-----------------------+---------+---------+------+--------------+------------+

Runs
----

Every block's shortest bench was run once at each crossed corner, on the extracted conveyor of
``make extracted`` (commit d4681cf)::

    signoff sim crossings/crossings.toml ac_a ac_b tran_a tran_b startup ccii_op power \
        --corner slow_rc_low,fast_hot_supply_low,fast_cold_rc_low,fast_rc_high --samples 0 -j 5
    signoff sim crossings/crossings.toml stb --corner slow_rc_low,fast_hot_supply_low,\
        fast_cold_rc_low,fast_rc_high --samples 0 -j 2
    signoff sim crossings/crossings.toml stb_iin --corner slow_rc_low,fast_hot_supply_low,\
        fast_cold_rc_low --samples 0 -j 3
    signoff sim signoff/crossed.toml stb_iin --corner fast_rc_high --samples 0

``startup`` was run again at the four corners after its steps were limited to 1 us
(``doc/notes/rnet.rst``), with the same settling times to two decimals.

+---------------------------------------+-------------+---------------------+------------------+--------------+
| figure                                | slow_rc_low | fast_hot_supply_low | fast_cold_rc_low | fast_rc_high |
+=======================================+=============+=====================+==================+==============+
| f0, range A / B (Hz)                  | 3180 / 1585 | 2199 / 1109         | 3183 / 1597      | 2200 / 1108  |
+---------------------------------------+-------------+---------------------+------------------+--------------+
| peak gain, range A / B (dB)           | -5.98/-6.17 | -6.13 / -6.20       | -5.80 / -5.93    | -6.13 / -6.19|
+---------------------------------------+-------------+---------------------+------------------+--------------+
| THD at 100 nA pp, range A / B (%)     | 3.93 / 1.59 | 1.54 / 0.69         | 0.78 / 0.30      | 0.87 / 0.30  |
+---------------------------------------+-------------+---------------------+------------------+--------------+
| x-loop margin, input / output         | 58.3 / 68.9 | 77.0 / 80.8         | 63.6 / 72.1      | 73.9 / 81.3  |
| conveyor, p levels (``stb``, deg)     |             |                     |                  |              |
+---------------------------------------+-------------+---------------------+------------------+--------------+
| x-loop margin, input / output         | 53.8 / 68.9 | 74.4 / 81.0         | 60.6 / 72.1      | 71.0 / 81.4  |
| conveyor, iin levels (``stb_iin``,    |             |                     |                  |              |
| deg)                                  |             |                     |                  |              |
+---------------------------------------+-------------+---------------------+------------------+--------------+
| x-loop gain margin, input conveyor,   | 10.8        | 8.1                 | 10.2             | 7.5          |
| iin levels (``stb_iin``, dB)          |             |                     |                  |              |
+---------------------------------------+-------------+---------------------+------------------+--------------+
| rail and class-AB loop margins        | 63.5        | 76.5                | 73.5             | 74.8         |
| (``stb``, smallest, deg)              |             |                     |                  |              |
+---------------------------------------+-------------+---------------------+------------------+--------------+
| follower error (``ccii_op``, %)       | 0.56        | 0.39                | 0.10             | 0.30         |
+---------------------------------------+-------------+---------------------+------------------+--------------+
| power-up settling (ms)                | 0.68        | 0.90                | 0.75             | 0.84         |
+---------------------------------------+-------------+---------------------+------------------+--------------+
| power, range A / B (uW)               | 0.36 / 0.36 | 0.37 / 0.41         | 0.42 / 0.43      | 0.45 / 1.02  |
+---------------------------------------+-------------+---------------------+------------------+--------------+

Every corner row of the specification holds at the four crossings, and no case of ``stb`` found a
conveyor without a regulating rail. The closest are THD in range A at slow_rc_low, 3.93% against
5%, where the low passives put f0 at 3180 Hz, and the input conveyor's x loop at slow_rc_low with
the input current flowing out of ``x``, 53.8 deg. The x-loop rows of ``stb_iin`` take the level
through ``iin``, so that the input conveyor's x stage carries the input current: at fast_rc_high
the smallest margin is with +50 nA into ``iin``, where the transconductance of m5 and m6 and the
high sheet of the nulling resistor are largest (``doc/notes/ccii.rst``).

The p rail replica keeps 16 mV at fast_hot_supply_low with ``y`` at vcm - 105 mV, against 4kT/q
(replica_margin_mv -102.1), and 49 mV at fast_rc_high (-69.2), as at the fast corner
(``ccii_replica`` in ``signoff/pending``). At fast_hot_supply_low the smallest pair drain-source
voltage is 2.1 mV, the p half at vcm - 105 mV, which then conducts in its linear region while the
n half carries the signal. The budget of 4kT/q is set at slow, where it holds. The conveyor's
budget rows (Rx, ro, Cy, current gain) miss at the crossings as they do at the corners, for the
reasons given in ``signoff/pending``.

Mismatch
--------

``make crossings`` runs ``ac_a`` and ``ac_b`` with 40 mismatch samples at the first three crossed
corners (``signoff sim crossings/crossings.toml ac_a ac_b --corner
slow_rc_low,fast_hot_supply_low,fast_cold_rc_low --samples 40``). It was run once on the extracted
conveyor of commit d4681cf with ``-j 4``.

+-------------------------------------+-----------------+---------------------+------------------+
| 40 mismatch samples                 | slow_rc_low     | fast_hot_supply_low | fast_cold_rc_low |
+=====================================+=================+=====================+==================+
| f0, range A (Hz)                    | 3153 to 3225    | 2179 to 2219        | 3152 to 3219     |
+-------------------------------------+-----------------+---------------------+------------------+
| f0, range B (Hz)                    | 1574 to 1595    | 1101 to 1120        | 1587 to 1606     |
+-------------------------------------+-----------------+---------------------+------------------+
| peak gain, range A (dB)             | -6.47 to -5.28  | -6.70 to -5.47      | -6.30 to -5.12   |
+-------------------------------------+-----------------+---------------------+------------------+
| peak gain, range B (dB)             | -6.62 to -5.52  | -6.73 to -5.60      | -6.40 to -5.31   |
+-------------------------------------+-----------------+---------------------+------------------+

Every measured sample holds f0 and the gain. At slow_rc_low, sample 5 stops in both ranges: the
operating point's gmin stepping drives one segment of the battery resistor ``rs`` inside the
input conveyor into the res_xhigh_po body's overflow (ngspice: "out of range for ^"), which voids
the run, so 39 samples are judged there. The ranges above are over the samples that ran. The
specification judges mismatch at slow only, where every sample converges (``make f0-attempts``),
so these are not rows; the unmeasured sample stands in ``signoff/pending``
(``crossing_mismatch_sample``).

The low-supply rows at 0.4 V are stretch rows at tt; the bench prints them at every corner it
runs, and at slow_rc_low the gain at 0.4 V reads -12.7 dB (A) and -12.3 dB (B). That point is
outside the specification's supply range.
