Design review
=============

The plan of the channel was reviewed before design work by working concrete cases through it,
and a second set of cases followed. The design has moved on since, so each case below is judged
against the circuit as built. Cases found while designing are added at the end. Figures come
from ``signoff run signoff/pocalis.toml`` on the schematic unless a scratch run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - One inverter between ``rng`` and the switch gates inverts the ranges, so ``ac_b`` reads
       about 2.5 kHz and ``ac_a`` about 1.25 kHz.
     - blocks f0
     - Two-stage non-inverting driver. The AC benches measure the drawn capacitance with the
       switches off and on, so the formula does not follow the pin's polarity.
     - ``ac_a``, ``ac_b`` (typ_f0 rows); fault ``single_inverter_driver`` (typ_f0_b reads 104%)
   * - R2
     - A plain pfet_01v8 pull-up is off at 0.45 V, the switch gate settles near 0.3 V at slow
       and Ron reaches hundreds of kohm.
     - blocks f0_b, gain_b
     - Lvt pull-up of 12 um by 1 um. Switches 2.5 um by 0.8 um, Ron 33.9 kohm at slow
       (scratch run). The gate is within 12.7 mV of vdd at fast.
     - startup_gate_b, step_gate_b; ``power`` in both ranges
   * - R3
     - Iout/Iin is exactly 180 deg at f0, so a phase crossing does not exist or moves with a few
       degrees of lag.
     - blocks f0
     - f0 is the geometric mean of the two -0.5 dB points. The phase crossing is printed as a
       diagnostic only.
     - ``tests/meas.test``
   * - R4
     - A tail-less pair with its sources on a rail carries 1/250 of typical current at slow and 50
       times at fast.
     - blocks slow rows
     - The rail ``vsn`` is regulated by a replica of one pair half whose gate is on ``y``. The pair
       carries about 12 nA a side at every corner.
     - ``stb`` at three corners, ``ccii_op``
   * - R5
     - The output conveyor's pair sees node P as common mode, so its current swings 15 times each
       way and Rx is modulated.
     - risks thd
     - The replica's gate is on ``y``, so the pair current does not follow P. THD is 0.42% at tt
       and 1.6% at fast. Rx at 1 kHz is 26 to 50 kohm at tt, over the 2 kohm budget (listed).
     - ``tran_a``, ``tran_b``; ``ccii_op`` (ccii_rx)
   * - R6
     - Finite ro of the x and z stages adds (vx - vz)/ro to Iz.
     - blocks f0, gain
     - 8 um output devices and strings of unit sinks. ro of the z stage is 66 Mohm at tt, under
       the 100 Mohm budget (listed).
     - ``ccii_op`` (ccii_ro_x, ccii_ro_z)
   * - R7
     - At slow P swings about +-90 mV, beyond the plan's linear range.
     - risks thd at slow
     - No centring goes into R. At slow the pair loses its headroom above vcm + 60 mV, so THD is
       12.9% (range A) and 9.2% (range B). Open and listed.
     - ``tran_a``, ``tran_b`` at slow
   * - R8
     - DTMOS input junctions at fast conduct nA and lower Ry.
     - risks thd, f0 at fast
     - Pair devices with short source edges. Two conveyors' y pins draw 0.40 to 0.90 nA at fast,
       under 0.5 nA a pin.
     - ``ccii_op`` (ccii_iy); ``tran_a`` at fast
   * - R9
     - Squares times 2 kohm put f0 at 0.775 of the formula.
     - risks typ_f0
     - rnet is sized by the kit's own model (four segments of 67.825 um, 2.000 Mohm at tt). The
       benches measure R and C on copies of the drawn cells.
     - typ_f0_a (2.8%), typ_f0_b (1.4%)
   * - R10
     - With the reference's sizes the gain reaches -7.4 dB at slow in 40 samples.
     - risks mc_gain
     - Large pair and output devices. 40 samples at slow give -5.47 to -5.22 dB (range A) and
       -5.76 to -5.50 dB (range B).
     - mc_gain_a, mc_gain_b
   * - R11
     - The MIM edge term widens the capacitor spread, so f0 at fast and slow moves further.
     - worsens f0
     - The kit's card has no perimeter term. f0 is 1840 Hz at slow and 3749 Hz at fast in
       range A. The fast rows are open and listed.
     - f0_a, f0_b
   * - R12
     - At the first range change the floating bottom plates jump P by 0.11 V.
     - minor
     - The bottom plates stay within 0.1 mV of ground through the off switches, so P and Q move
       less than 2 mV at a change.
     - ``range_step`` (step_settle)
   * - S1
     - The driver's input stage cannot pull high at slow, so the channel can power up in range B
       with ``rng`` low.
     - blocks f0_a
     - Both driver stages use lvt devices, and a 1.37 pF hold capacitor keeps the switch gate
       low during the supply ramp. The gate stays under 0.1 mV in range A after the ramp.
     - startup_gate_a, startup_gate_b, step_gate_a, step_gate_b
   * - S2
     - The regulated rail leaves the pair no headroom at fast.
     - blocks fast rows
     - Does not hold for this circuit: the pair keeps 197 mV or more at fast. The mirror case does
       hold at slow (R7, listed).
     - ``ccii_op`` (ccii_pair_vds)
   * - S3
     - Centring f0 with 34 pF makes every slow sample miss mc_f0.
     - blocks mc_f0
     - The capacitors are drawn at 31.8 pF. 40 samples at slow give 1831 to 1852 Hz (range A) and
       916 to 926 Hz (range B).
     - mc_f0_a, mc_f0_b
   * - S4
     - The stability of the rail regulators is never shown.
     - risks every row
     - ``rg`` and ``rgf`` are ports so that ``stb`` can open each regulator. Margins are 80 to
       119 deg at tt and fast. The slow run is void (R7), its log shows 72.7 to 93.4 deg.
     - pm_reg1, pm_reg2
   * - D1
     - With current-source loads and the rail regulated through the ``y``-side device, the x loop
       is positive feedback.
     - blocks every row
     - Mirror load with its diode on the ``xf`` side and a separate replica.
     - ``stb`` (loop gain phase at 10 Hz)
   * - D2
     - With the x loop running through the regulator, the rail bottoms out below ``y`` of about
       0.15 V at tt and ``x`` collapses to ground.
     - blocks thd
     - As D1; the mirror keeps the x loop closed when the rail bottoms out.
     - ``ccii_op`` at vcm - 105 mV
   * - D3
     - The Miller capacitor's current at the output conveyor's x node is conveyed to ``iout``.
     - minor
     - None yet. With the ro term it raises the gain by 0.71 dB (range A).
     - gain_a, gain_b
   * - D4
     - The res_xhigh_po body expression runs away in early Newton steps in some mismatch samples
       and ngspice reports an error.
     - voids runs
     - ``.nodeset`` at mid-rail on the signal nets in every bench.
     - mc rows (40 of 40 samples run)
   * - D5
     - The kit's pw2dn card divides its series resistance by the area, and the operating point
       hangs or goes false at nA levels.
     - voids runs
     - Every p-well junction is given as sidewall only, within 4% of the card's capacitance.
     - every bench
   * - D6
     - The res_xhigh_po body makes no thermal noise in ngspice.
     - stretch noise row reads low
     - The noise bench injects the thermal noise of R1 and R2 through plain resistors set to the
       measured values.
     - ``noise``
