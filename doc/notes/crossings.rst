Crossed corners
===============

The sign-off corners pair process, supply, temperature and passives in one direction each (tt,
slow, fast). The crossings of the specification's ranges are run outside sign-off from
``crossings/crossings.toml``, which includes ``signoff/pocalis.toml`` and adds three corners. Each
carries the res_xhigh_po factor ``xhigh_tcf`` of its own temperature and sheet resistance, because
``--at temp=`` alone would keep the corner's own factor.

The figures below were made on the conveyor of the previous revision, before its input stage,
regulators, compensation and layout were changed. The crossings have not been run on the present
conveyor; ``signoff/pending`` lists that.

+-----------------------+---------+---------+------+--------------+------------+
| corner                | process | vdd (V) | T    | R and C      | xhigh_tcf  |
+=======================+=========+=========+======+==============+============+
| slow_rc_low           | ss      | 0.45    | 0 C  | low          | 1.05969    |
+-----------------------+---------+---------+------+--------------+------------+
| fast_hot_supply_low   | ff      | 0.45    | 70 C | high         | 0.88757    |
+-----------------------+---------+---------+------+--------------+------------+
| fast_cold_rc_low      | ff      | 0.55    | 0 C  | low          | 1.05969    |
+-----------------------+---------+---------+------+--------------+------------+

Runs
----

Every block's shortest bench was run once at each crossed corner, on the extracted conveyor of
``make extracted``:

    signoff sim crossings/crossings.toml ac_a ac_b tran_a tran_b startup ccii_op power \
        --corner slow_rc_low,fast_hot_supply_low,fast_cold_rc_low --samples 0 -j 6
    signoff sim crossings/crossings.toml stb --corner CORNER --samples 0     (one corner a run)

``make crossings`` runs ``ac_a`` and ``ac_b`` with 40 mismatch samples at the same corners.

+-------------------------------------+-------------+---------------------+------------------+
| figure                              | slow_rc_low | fast_hot_supply_low | fast_cold_rc_low |
+=====================================+=============+=====================+==================+
| f0, range A / B (Hz)                | 3192 / 1573 | 2207 / 1087         | 3224 / 1585      |
+-------------------------------------+-------------+---------------------+------------------+
| peak gain, range A / B (dB)         | -5.58/-6.15 | -5.44 / -5.92       | -5.54 / -6.04    |
+-------------------------------------+-------------+---------------------+------------------+
| THD at 100 nA pp, range A / B (%)   | 4.10 / 2.22 | 2.57 / 1.88         | 0.51 / 0.20      |
+-------------------------------------+-------------+---------------------+------------------+
| x-loop margin, input / output       | 67.4 / 83.5 | 71.7 / 94.6         | 50.5 / 87.1      |
| conveyor (deg)                      |             |                     |                  |
+-------------------------------------+-------------+---------------------+------------------+
| power-up settling (ms)              | 0.68        | 1.09                | 0.97             |
+-------------------------------------+-------------+---------------------+------------------+
| power, range A / B (uW)             | 0.33 / 0.33 | 0.42 / 0.46         | 0.46 / 0.46      |
+-------------------------------------+-------------+---------------------+------------------+

``make crossings`` was run once on the extracted conveyor, with the nodesets on the joints of
``rnet`` (doc/notes/rnet.rst). The operating point converged in all 240 runs, 40 samples of
``ac_a`` and ``ac_b`` at each crossed corner.

+-------------------------------------+-----------------+---------------------+------------------+
| 40 mismatch samples                 | slow_rc_low     | fast_hot_supply_low | fast_cold_rc_low |
+=====================================+=================+=====================+==================+
| f0, range A (Hz)                    | 3122 to **3273**| 2173 to 2242        | 3191 to **3260** |
+-------------------------------------+-----------------+---------------------+------------------+
| f0, range B (Hz)                    | 1561 to 1588    | 1076 to 1101        | 1576 to 1599     |
+-------------------------------------+-----------------+---------------------+------------------+
| peak gain, range A (dB)             | -6.51 to -4.93  | -6.06 to **-4.39**  | -6.26 to -5.12   |
+-------------------------------------+-----------------+---------------------+------------------+
| peak gain, range B (dB)             | -7.05 to -5.59  | -6.55 to -4.86      | -6.74 to -5.66   |
+-------------------------------------+-----------------+---------------------+------------------+

Five samples of range A miss (bold): samples 14 and 26 at slow_rc_low (3270 and 3273 Hz) and 14
and 24 at fast_cold_rc_low (3252 and 3260 Hz) lie above 3250 Hz, and sample 5 at
fast_hot_supply_low has a peak gain of -4.39 dB against -4.5 dB. Range B holds in every sample.
The low passives put the nominal f0 of range A within 1.8% (slow_rc_low) and 0.8%
(fast_cold_rc_low) of its limit, and the mismatch spreads it by a sigma of 1.0% and 0.5%; the
spread is larger at slow_rc_low, where the conveyors' x resistance is larger. This is the f0
spread of the passives that makes f0 miss at fast (doc/notes/rnet.rst). The specification judges
mismatch at slow only, so these are not rows; they stand in ``signoff/pending``
(``f0_mismatch_crossing``, ``gain_mismatch_crossing``). The command was ``make crossings``, that
is ``signoff sim crossings/crossings.toml ac_a ac_b --corner
slow_rc_low,fast_hot_supply_low,fast_cold_rc_low --samples 40 -j 6`` (the make target uses
``-j 3``).

Every corner row of the specification holds at the three crossings. The closest are f0 in range A
at fast_cold_rc_low, 3224 Hz against 3250 Hz, where the low passives and the fast devices add, and
THD in range A at slow_rc_low, 4.10% against 5%: the low passives put f0 at 3192 Hz, where the
output conveyor's x resistance is larger than at the slow corner's 1836 Hz.

At fast_hot_supply_low the conveyor's smallest pair drain-source voltage is 4.6 mV, the p half at
vcm - 105 mV, which then conducts in its linear region while the n half carries the signal. The
budget of 4kT/q is set at slow, where it holds. The conveyor's budget rows (Rx, ro, Cy, current
gain) miss at the crossings as they do at the corners, for the reasons given in
``signoff/pending``.

The low-supply rows at 0.4 V are stretch rows at tt; the bench prints them at every corner it
runs, and at slow_rc_low the range B gain at 0.4 V reads -8.25 dB. That point is outside the
specification's supply range.
