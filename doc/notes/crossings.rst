Crossed corners
===============

The sign-off corners pair process, supply, temperature and passives in one direction each (tt,
slow, fast). The crossings of the specification's ranges are run outside sign-off from
``crossings/crossings.toml``, which includes ``signoff/pocalis.toml`` and adds three corners. Each
carries the res_xhigh_po factor ``xhigh_tcf`` of its own temperature and sheet resistance, because
``--at temp=`` alone would keep the corner's own factor.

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

Every block's shortest bench was run once at each crossed corner on the schematic:

    signoff sim crossings/crossings.toml ac_a ac_b tran_a tran_b stb startup ccii_op power \
        --corner slow_rc_low,fast_hot_supply_low,fast_cold_rc_low --samples 0 -j 3

``make crossings`` runs ``ac_a`` and ``ac_b`` with 40 mismatch samples at the same corners.

+-------------------------------------+-------------+---------------------+------------------+
| figure                              | slow_rc_low | fast_hot_supply_low | fast_cold_rc_low |
+=====================================+=============+=====================+==================+
| f0, range A / B (Hz)                | 3153 / 1567 | 2177 / 1083         | 3171 / 1579      |
+-------------------------------------+-------------+---------------------+------------------+
| peak gain, range A / B (dB)         | -5.36/-5.78 | -5.26 / -5.60       | -5.31 / -5.64    |
+-------------------------------------+-------------+---------------------+------------------+
| THD at 100 nA pp, range A / B (%)   | 4.34 / 2.32 | 1.55 / 1.28         | 0.13 / 0.11      |
+-------------------------------------+-------------+---------------------+------------------+
| x-loop margin, input / output       | 60.6 / 78.6 | 69.7 / 86.3         | 53.9 / 81.1      |
| conveyor (deg)                      |             |                     |                  |
+-------------------------------------+-------------+---------------------+------------------+
| power-up settling (ms)              | 0.68        | 0.97                | 0.87             |
+-------------------------------------+-------------+---------------------+------------------+
| power, range A / B (uW)             | 0.31 / 0.31 | 0.36 / 0.40         | 0.41 / 0.42      |
+-------------------------------------+-------------+---------------------+------------------+

With 40 mismatch samples (``make crossings``), f0 stays within its limits at every crossing:
3067 to 3238 Hz (range A) and 1549 to 1589 Hz (range B) at slow_rc_low. The peak gain spreads by a
sigma of 0.27 to 0.42 dB, and at fast_hot_supply_low single samples reach -4.02 dB (range A) and
-4.36 dB (range B), above the -4.5 dB limit. The specification judges mismatch at slow only, where
every sample holds. The larger spread at this crossing has not been traced to its devices; it is
recorded here and in ``signoff/pending``.

Every corner row of the specification holds at the three crossings. The closest is THD in range A at
slow_rc_low, 4.34% against 5%: the low passives put f0 at 3153 Hz, where the output conveyor's x
resistance is larger than at the slow corner's 1810 Hz.

At fast_hot_supply_low the conveyor's smallest pair drain-source voltage is 6 mV, the p half at
vcm - 105 mV, which then conducts in its linear region while the n half carries the signal. The
budget of 4kT/q is set at slow, where it holds. The conveyor's budget rows (Rx, ro, Cy, current
gain) miss at the crossings as they do at the corners, for the reasons given in
``signoff/pending``.

The low-supply rows at 0.4 V are stretch rows at tt; the bench prints them at every corner it
runs, and at slow_rc_low the range B gain at 0.4 V reads -7.67 dB. That point is outside the
specification's supply range.
