Design review
=============
The plan of the channel was reviewed before design work by working concrete cases through it,
and a second set of cases followed. The first build was then reviewed from its netlists and runs
(F1 to F6), and the conveyor that replaced its output and input stages was given, with the
specification and this record, to a reviewer who took no part in it (V1 to V12). The review of
that build (K1 to K10, L1 to L5) led to a new input stage, which was given in the same way to a
reviewer while it was being tuned (N1 to N12). Each case below
is judged against the circuit as built, and cases found while designing are added at the end.
The built channel was then reviewed again from a clean run, its netlists, the model and the
datasheet; K6 to K10 are the cases of that review on the benches, the model and the datasheet.
Figures come from ``signoff sim signoff/pocalis.toml BENCH`` at the corner named, with the
extracted conveyor of ``make extracted``, or from the configuration named, unless the schematic
(``--schematic``) or a scratch run is named.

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
     - ``ac_a``, ``ac_b`` (typ_f0 rows); fault ``single_inverter_driver`` (typ_f0_b reads 104%);
       ``logic`` (range A from reset, the gain of each range through the model)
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
     - Each pair's rail is regulated by a fifth-size replica of its y-side device whose gate is on y.
       The pairs carry about 8 nA a side wherever their rail can follow y, at every corner.
     - ``stb`` at three corners (pm_reg1, pm_reg2, pm_regp1, pm_regp2); ``ccii_op``
   * - R5
     - The output conveyor's pair sees node P as common mode, so its current swings 15 times each
       way and Rx is modulated.
     - risks thd
     - The replicas' gates are on y, so the pair current does not follow P. Rx at 1 kHz is 46 to 150
       kohm over the corners against the 2 kohm budget, 2 to 7% of R2, which the f0 and gain rows
       include (doc/notes/ccii.rst). THD is 3.3% (A) and 1.8% (B) at slow.
     - ``tran_a``, ``tran_b``; ``ccii_op`` (ccii_rx, listed)
   * - R6
     - Finite ro of the x and z stages adds (vx - vz)/ro to Iz.
     - blocks f0, gain
     - Output devices of 16 by 4 um (m5, m7) and 30 by 3 um (m6, m8). ro of the z stage is 78 to 102
       Mohm, x stage 37 to 97 Mohm, under the 100 Mohm budget except z at fast (listed). The
       vx/ro term is part of the excess gain that the 0.97 z stage takes off (D11).
     - ``ccii_op`` (ccii_ro_x, ccii_ro_z)
   * - R7
     - At slow P swings about +-90 mV, beyond the plan's linear range.
     - risks thd at slow
     - No centring goes into R. The output conveyor's complementary input keeps 96 mV or more on
       every pair device over P = vcm +- 105 mV at slow, and THD is 3.3% (A) and 1.8% (B) there.
     - ``tran_a``, ``tran_b`` at slow; ``ccii_op`` (ccii_pair_vds)
   * - R8
     - DTMOS input junctions at fast conduct nA and lower Ry.
     - risks thd, f0 at fast
     - Pair devices with short source edges. Two conveyors' y pins draw 0.08 to 0.23 nA at fast.
     - ``ccii_op`` (ccii_iy); ``tran_a`` at fast
   * - R9
     - Squares times 2 kohm put f0 at 0.775 of the formula.
     - risks typ_f0
     - rnet is sized by the kit's own model (four segments of 67.825 um, 2.000 Mohm at tt). The
       benches measure R and C on copies of the drawn cells.
     - typ_f0_a (3.5%), typ_f0_b (1.0%)
   * - R10
     - With the reference's sizes the gain reaches -7.4 dB at slow in 40 samples.
     - risks mc_gain
     - Output devices sized for the z-to-x match and large battery devices. 40 samples at slow give
       -6.59 to -5.16 dB (range A) and -7.08 to -5.64 dB (range B), with the z stage of D11.
     - mc_gain_a, mc_gain_b
   * - R11
     - The MIM edge term widens the capacitor spread, so f0 at fast and slow moves further.
     - worsens f0
     - The kit's card has no perimeter term. f0 is 1836 Hz at slow and 3782 Hz at fast in
       range A. The fast rows are open and listed.
     - f0_a, f0_b
   * - R12
     - At the first range change the floating bottom plates jump P by 0.11 V.
     - minor
     - The bottom plates stay within 0.1 mV of ground through the off switches, so P and Q move
       less than 2 mV at a change.
     - ``range_step`` (step_settle), with ``rng`` and ``settling`` from the range logic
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
     - Does not hold for this circuit: the n pair keeps 73 mV or more at tt and fast, and the p pair's
       rail is capped by its 20 nA source at fast (see V9).
     - ``ccii_op`` (ccii_pair_vds at slow)
   * - S3
     - Centring f0 with 34 pF makes every slow sample miss mc_f0.
     - blocks mc_f0
     - The capacitors are drawn at 31.8 pF. 40 samples at slow give 1811 to 1862 Hz (range A) and 907
       to 921 Hz (range B). The best centring is attempt (b) of doc/notes/rnet.rst.
     - mc_f0_a, mc_f0_b
   * - S4
     - The stability of the rail regulators is never shown.
     - risks every row
     - ``rgn``/``rgfn`` and ``rgp``/``rgfp`` are ports so that ``stb`` can open each regulator;
       margins are 87 to 145 deg where the regulators regulate. The p regulator has no loop where its
       pass device is fully on (slow for the input conveyor, fast for both), so its rows are limited
       to the corners where it regulates.
     - pm_reg1, pm_reg2, pm_regp1, pm_regp2
   * - D1
     - With current-source loads and the rail regulated through the ``y``-side device, the x loop
       is positive feedback.
     - blocks every row
     - The first build's mirror load. The present input stage takes each pair's difference through
       mirrors into a, with the signs set so that both halves push a up when xf is above y.
     - ``stb`` (loop gain phase at 10 Hz)
   * - D2
     - With the x loop running through the regulator, the rail bottoms out below ``y`` of about
       0.15 V at tt and ``x`` collapses to ground.
     - blocks thd
     - As D1; the pairs' mirrors keep the x loop closed when a rail bottoms out.
     - ``ccii_op`` at vcm - 105 mV
   * - D3
     - The Miller capacitor's current at the output conveyor's x node is conveyed to ``iout``.
     - minor
     - A Miller capacitor must draw its current from x (doc/notes/ccii.rst). With 2.2 pF and a
       full-size z stage the gain was 0.75 to 1.1 dB above 1/2; the z stage is 0.97 of x (D11).
     - gain_a, gain_b, mc_gain_a, mc_gain_b
   * - D4
     - The res_xhigh_po body expression runs away in early Newton steps in some mismatch samples
       and ngspice reports an error.
     - voids runs
     - Every bench starts its operating point with gmin stepping (``.option noopiter``), checks that
       the signal nets lie between the rails, solves once more with gminfactor = 3 if not, and stops
       with an error if the point stays outside.
     - mc rows (40 of 40 samples run at slow and at the crossed corners)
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
   * - F1
     - The output stage is class A (fixed 62 nA sinks), Rx 26 to 50 kohm at tt and 1.4 Mohm at slow,
       ro 26 to 74 Mohm.
     - missing part
     - Class-AB stage: m6 and m8 on a, m5 and m7 through a floating battery from a, set by a replica
       output stage fed from the tree; no output current flows in a pair's rail. The quiescent current
       is 24.9 to 25.2 nA at the three corners, and over the 100 nA pp sine the input conveyor's m6
       swings 4.7 to 64 nA.
     - ``signoff sim records/records.toml ccii_ab --schematic``; pm_ab1,
       pm_ab2
   * - F2
     - The output conveyor's input pair loses its drain headroom above vcm + 60 mV at slow, THD 12.9%
       and 9.2%, the slow stb run void.
     - blocks thd, pm at slow
     - Complementary input: an NMOS pair with level-shifted PMOS mirror loads and a PMOS pair with
       NMOS loads, each on a replica-regulated rail. Every pair device keeps 96 mV at slow over vcm
       +- 105 mV; the summed x-side current stays 6.2 to 9.6 nA and x - y moves 3.8 mV across the
       handover. THD at slow is 3.3% (A) and 1.8% (B).
     - thd_a, thd_b; ``ccii_op`` (ccii_pair_vds); doc/notes/ccii.rst
   * - F3
     - The passives alone spread f0 by 2.04 between slow and fast against 1.857.
     - blocks f0 at fast
     - Three recorded attempts: 31.8 pF (kept), the best centring, and a res_high_po variant outside
       the product. None meets both ends with the specified network; f0_a and f0_b at fast stay
       listed. The same spread puts 4 of 40 mismatch samples of range A above 3250 Hz at the two
       crossings with low passives (listed, not a row).
     - ``make f0-attempts``; ``make crossings``; doc/notes/rnet.rst; signoff/pending
   * - F4
     - Range B draws 1.45 uA of switch junction current at fast, and power is printed at tt only.
     - risks battery life
     - Switches of five 0.42 um fingers, 1.03 uA at fast; power printed at every corner by the stretch
       row power_corners.
     - power, power_corners; doc/notes/capbank.rst
   * - F5
     - stb sets P's offset from the nominal R1; 2 of 40 mismatch samples stop on the resistor body's
       runaway.
     - risks pm, voids runs
     - stb measures R1 from two operating points and prints vp_mv (+-105 mV within 0.5 mV); every
       bench starts with gmin stepping and checks its nets against the rails (D4). On the extracted
       conveyor one sample at ss, 0 C, 0.45 V with low passives ran away until the joints of the
       resistor segments got nodesets too; since then the 80 runs of the mismatch rows at slow and
       all 240 of ``make crossings`` converge (doc/notes/rnet.rst).
     - ``stb``; mc rows; ``make crossings``
   * - F6
     - The conveyor has no well junctions: about 0.58 pF of n-well on a, 0.39 pF of p-well on y.
     - optimistic margins
     - The wells are drawn (61 of them), and the netlist that every row simulates carries their
       junctions: ``layout/wells.tcl`` gives each drawn well the zero-bias capacitance of the kit's
       pw2dn or ps2nw card less what Magic already extracts, 1934 fF in all, 152 fF on a and 164 fF on
       y (doc/notes/ccii_layout.rst). They are capacitors, not the kit's diode elements, because
       LVS and signoff's match of an extracted netlist count the diodes and Magic extracts none; the
       schematic therefore has none either (listed, 'tool:'). With them the input conveyor's margin
       fell to 38 deg at fast (D10).
     - ``make extracted``; ``ccii_op`` (ccii_cy); ``stb``; signoff/pending (well_junctions)
   * - V1
     - The input conveyor's x loop was only checked with the output conveyor's loads; with its own
       load (100 Mohm and 1 pF on x) it had 24 deg at tt and 11 deg at ff, 0 C, 0.55 V, and oscillated
       in transient.
     - blocks pm_ccii1
     - Held. Output devices shortened, Miller capacitor and nulling resistor; with the drawn wells
       they became 2.2 pF and 300 um (D10). On the extracted conveyor the input conveyor has 59.2,
       77.3 and 54.6 deg at tt, slow and fast, and 67.4, 71.7 and 50.5 deg at the three crossings,
       50.5 deg at ff, 0 C, 0.55 V (``signoff sim`` of ``stb``, doc/notes/crossings.rst).
     - pm_ccii1 in ``stb``; the crossings' ``stb`` runs
   * - V2
     - The output conveyor's x loop had 41 deg at ff, 0 C, 0.55 V.
     - blocks pm at a crossing
     - Held, fixed as V1: on the extracted conveyor 89.8, 93.0 and 79.8 deg at tt, slow and fast, and
       83.5, 94.6 and 87.1 deg at the three crossings, 87.1 deg at ff, 0 C, 0.55 V.
     - pm_ccii2 in ``stb`` at the corners and the crossings
   * - V3
     - The battery is a difference of 25 nA currents through 20 Mohm, so a 1 nA error moves the
       quiescent current from 18.7 to 14 or 24.6 nA; 40 samples gave 2.3 to 47 nA, f0 and gain outside
       the mismatch rows.
     - blocks mc rows
     - Held. Battery devices of 100 to 320 um2 with l = 8, the sense device at m6r's length: 16 to 41
       nA over 40 samples at slow on the schematic conveyor (an earlier run, before the drawn cell).
       On the extracted conveyor every mismatch row holds over 40 samples at slow: f0 1811 to 1862
       and 907 to 921 Hz, gain -6.59 to -5.16 and -7.08 to -5.64 dB (``signoff sim`` of ``ac_a``
       and ``ac_b`` with 40 samples).
     - mc_f0_a, mc_f0_b, mc_gain_a, mc_gain_b
   * - V4
     - The bias loop node charged from 0.55 nA into 3.4 pF, so start-up took 2.7 ms at slow.
     - blocks startup
     - Held. The loop capacitor is tied to vdd, so cq starts high; start-up settles in 1.2 ms at slow.
     - startup
   * - V5
     - The z offset current has sigma 2 nA at slow against 3 nA.
     - budget
     - Held in part; the larger battery devices reduce it. P stays within 8 mV of vcm over 40 samples
       at slow.
     - mc rows
   * - V6
     - THD under mismatch reached 10% in single samples.
     - risks thd
     - Not a row of the specification (THD is judged at the corners). Not rerun on the present cell;
       listed.
     - signoff/pending
   * - V7
     - Current gain at 2.5 kHz is 1.06 to 1.09.
     - risks gain
     - Held: the Miller current (D3). The gain rows and the mismatch rows hold.
     - gain_a, gain_b, mc_gain_a, mc_gain_b
   * - V8
     - Cy is 0.9 to 1.6 pF with the wells, against 0.3 pF.
     - risks f0 at slow
     - Held in part: pairs of 50 um and replicas of 10 um give 0.34 to 0.62 pF a conveyor on the
       extracted cell, with the drawn wells, still over the budget (listed).
     - ``ccii_op`` (ccii_cy)
   * - V9
     - The regulators are out of regulation at mid-rail at slow, and at fast the p half runs in its
       limiter; the summed pair current is not constant.
     - root of V1
     - Held as a description; the compensation is set for the largest summed current (fast), where
       both halves conduct.
     - ``stb`` at three corners and the crossings
   * - V10
     - At fast the n mirrors keep 51 to 58 mV and the p pair 39 mV at vcm - 105 mV.
     - minor
     - Held. The budget of 4kT/q is set at slow, where the n mirrors keep 164 mV; at fast the p half
       then carries its current in the linear region.
     - ``ccii_op`` (ccii_pair_vds at slow)
   * - V11
     - The x-loop unity gain is 33 to 45 kHz at slow against the plan's 100 kHz.
     - minor
     - Held: 22 to 34 kHz at slow. The 100 kHz figure was set for the pair current swinging with P
       (R5), which no longer happens.
     - ``stb``
   * - V12
     - A scratch operating-point deck landed on a false point with z at -9.6 V.
     - bench
     - The scratch deck is not part of the project; every committed bench checks its operating point
       against the rails (D4).
     - every bench
   * - D7
     - A 1 um res_xhigh_po link in the bias tree turns negative with a few volts across it, and one
       power-up transient settled on a false state drawing milliamps.
     - voids runs
     - The link is plain poly (res_generic_po).
     - startup at every corner and crossing
   * - D8
     - Trapezoidal integration rings on the supply current of the capacitor from cq to vdd, so start-
       up never reads settled.
     - bench
     - The start-up bench integrates with gear.
     - startup
   * - D9
     - At fast the p pass device cannot be turned off, because the replica's drain cannot rise above
       the rail; the p half drew 390 nA.
     - blocks fast rows
     - A 20 nA source from the tree in series caps the p half.
     - ``ccii_op`` at fast; power_corners
   * - D10
     - On the extracted cell, with Magic's wiring and well capacitance and the added well
       junctions, the input conveyor's x loop had 38.3 deg at fast with 1.8 pF and 200 um of
       nulling resistor.
     - blocks pm_ccii1
     - Miller capacitor of two 23.5 um units (2.2 pF) and 300 um of nulling resistor: 59.2 / 77.3 /
       54.6 deg at tt / slow / fast. Scratch runs of the other choices are in doc/notes/ccii.rst.
     - pm_ccii1 in ``stb``
   * - D11
     - With a full-size z stage the Miller current and vx/ro of the x stage made the channel's gain
       0.75 to 1.1 dB above 1/2, and one of 40 mismatch samples at slow read -4.497 dB in range A.
     - blocks mc_gain_a
     - The z stage is 0.97 of the x stage, which centres both ranges: -5.52 / -6.01 dB at tt and
       -6.59 to -5.16 / -7.08 to -5.64 dB over 40 samples at slow. The conveyor's current gain at
       1 kHz is then 0.964 to 0.995 against the plan's 1% (listed).
     - gain_a, gain_b, mc_gain_a, mc_gain_b; ``ccii_op`` (ccii_alpha); fault
       ``z_stage_extra_finger`` (one finger more on each z device: gain_a -3.39 to -3.09 dB)
   * - D12
     - The gain spreads by 1.4 dB over 40 samples at slow, and at ff, 70 C, 0.45 V with high
       passives sample 5 of 40 reads -4.39 dB in range A (``make crossings``). Reruns of sample
       decks at slow show the output conveyor's
       voltage gain from P to x2 moving from 0.889 to 1.062 between samples.
     - risks mc_gain
     - Not fixed. The likely cause is the mismatch of the small load mirrors where a pair's rail
       regulator is out of regulation (doc/notes/ccii.rst); larger mirrors cost the x loop's
       margin, and no run has tried them. The rows at slow hold; the crossing is listed.
     - mc_gain_a, mc_gain_b; ``make crossings``; signoff/pending (gain_mismatch_crossing)
   * - D13
     - The range logic clocked at 1 MHz with 3 ns edges in the ``range_step`` transient costs the
       channel about 39 time points a clock period. 30 us took 31 s, so the 8.2 ms run would take
       about 2.3 hours a corner.
     - CI time
     - The logic was clocked at 20 kHz in that run with 40 settling cycles, the same 2 ms, and
       listed. Superseded by K7: the clock is now made inside the co-simulated module.
     - ``range_step`` (settling_ms); ``logic``; ``flow``
   * - D14
     - The adc_bridge in front of the co-simulated logic had an unknown band between its two
       thresholds. A clock edge sampled inside it reached the logic as 0, x, 1, which Verilog
       counts as two rising edges, and ``settling`` fell after 1.66 ms instead of 2 ms.
     - bench
     - One threshold at half the logic supply.
     - ``range_step`` (settling_ms reads 2 ms)
   * - D15
     - The first model took every conveyor figure at 1 kHz and the follower gain as one. Against
       the transistors it missed the multi-tone RMS error at slow (8.4%) and fast (9.1%) and the
       peak gain at fast (5.8%).
     - blocks model rows
     - Gain sections, x impedance and the open z current fitted over a 100 Hz to 20 kHz block
       sweep at the corner, the open follower gain added, and R1 returned to the fixture's vcm:
       2.06 / 4.37 / 2.01% RMS at tt / slow / fast (doc/notes/model.rst).
     - model_f0, model_gain, model_rms
   * - D16
     - A pulse on ``range_req`` across one clock edge moves the channel to the other range for
       1 us and restarts the settling count. A release of ``rst_n`` inside the flops' recovery
       window can load the count wrongly, so the first settling lasts 1985 to 2016 cycles.
     - minor
     - Not filtered in the block. The datasheet asks for a request free of such pulses and a
       reset released synchronously to ``clk``.
     - ``logic`` (pulse cases, reset during a change)
   * - N1
     - The level shift of the n-pair loads was the difference of a PMOS and an NMOS DTMOS gate
       voltage, 81 mV at slow but 6 to 9 mV at fast, so the mirror inputs sat in triode, the
       mirrors gained 6 to 9.5 and the follower read x/y up to 1.113 at fast (first cut).
     - blocked the follower requirement at fast
     - Held. Narrow long mirror devices (1/4) with a wider follower keep the mirror input near
       4kT/q at fast (98 to 120 mV on the reviewer's run of the settled cell against 118 mV).
       The follower and its sink are now four times wider at the same density (N13).
     - ccii_follow (``ccii_op`` follow_err_pct, vx_offset_mv at fast)
   * - N2
     - At fast the p regulator's integrating node sat at vdd and a 20/1 pass device still passed
       the p half's whole current at zero gate drive, so the p rail was set by leakage.
     - blocked K2 on the p side
     - Held. The p pass device is 40/4 and the 20 nA limiter is gone; the integrating node sits
       72 to 109 mV from vdd at fast. The p replica itself keeps only about 50 mV there (listed).
     - ccii_replica (``ccii_op``)
   * - N3
     - The p replica's feed was in triode at slow (45 mV), so the p pair ran at a third of its
       current and the replica current was a near-cancelling difference of two currents.
     - risked gm and Rx at slow
     - Held in part. Each replica current is now a ratio of tree currents; the p feed keeps about
       55 mV at slow against 94 mV. The mismatch rows hold.
     - mc_f0_a, mc_gain_a, mc_gain_b (``ac_a``, ``ac_b`` with 40 samples at slow)
   * - N4
     - The p pair keeps 92.8 mV at slow with y at vcm - 105 mV against 94 mV, because its loads
       are plain NMOS diodes.
     - stretch row
     - Held, not fixed: a level shift under the NMOS loads has no room at fast, where the p
       threshold is near zero. Listed.
     - ccii_pair_vds (``ccii_op`` at slow)
   * - N5
     - With the first cut, 10 mismatch samples at fast spread the peak gain from -7.68 to
       -0.46 dB, because mirrors a few mV into triode gained 6 to 10.
     - production failure at fast
     - Held, fixed with N1 and N2: sigma 0.14 dB over 10 samples at fast on the reviewer's run.
     - mismatch at fast is recorded in ``doc/notes/ccii.rst``; the rows judge mismatch at slow
   * - N6
     - The twin mirrors that return the Miller current to z add their own offset at z: sigma 1.1
       to 1.3 nA over 40 samples at slow, so the Z1 offset reached 4.4 nA against the 3 nA budget,
       and they lower ro at z.
     - budget; risks mc_gain
     - Held, not fixed. The twins are the only path found that keeps the compensation current out
       of what z copies with a full-size z stage; the mismatch gain rows hold with about 0.5 dB
       left (listed as ccii_mc_margin) and ro at z is listed under ccii_ro.
     - mc_gain_a, mc_gain_b; ``ccii_op`` (ro_z_mohm)
   * - N7
     - THD of the first cut was 3.87% at slow and 3.96% at fast.
     - risked thd
     - Superseded by N10 and N12.
     - ``tran_a``, ``tran_b``
   * - N8
     - The pending reasons of the budget rows quoted the figures of the previous conveyor.
     - a reason that was not true
     - Held. The reasons of ccii_rx, ccii_ro, ccii_cy and ccii_alpha give the figures of the
       settled cell.
     - ``signoff/pending``
   * - N9
     - Replica feeds in triode at 14 to 25 mV made each half's current a difference set by a few
       mV, so mismatch switched a half off: 14 of 40 samples missed mc_f0_a, down to 1610 Hz,
       and the gain reached -7.89 dB.
     - blocked binding rows
     - Held, fixed: feeds kept saturated and replica currents set as ratios of tree currents.
     - mc_f0_a, mc_f0_b, mc_gain_a, mc_gain_b
   * - N10
     - With slow regulators (0.65 to 2.2 kHz unity gain) the follower lost 6% of its gain over
       each period at f0 and THD at slow reached 10.97% (range A).
     - blocked thd at slow
     - Held in part. Smaller integrating capacitors raise the regulators to several kHz; the
       follower row stays at 10 Hz as specified, and behaviour at f0 is judged by the THD rows.
     - thd_a, thd_b (``tran_a``, ``tran_b`` at slow); ``stb``
   * - N11
     - ``stb`` stopped on a variable it could not expand, so no margin row was measured, and it
       counted a wound-up integrator as a regulating rail.
     - no stability row measured
     - Held, fixed: two named flags, and a rail counts as regulating only above a loop gain of 2
       at 10 Hz, which a wound-up integrator does not reach.
     - pm_reg1, pm_reg2, pm_regp1, pm_regp2 (``stb``)
   * - N12
     - The rail integrators wound up every period: the n rail fell to ground at P = vcm - 60 mV and
       its integrating node took 320 us of a 560 us period to return on its 0.21 nA sink, so THD at
       slow was 6.54% and the 5 kHz channel read 19.2%.
     - blocked thd at slow and the 5 kHz channel
     - Held. Diodes of the pass device's own type on each integrating node bound the wind-up, and
       the integrating capacitors are small. The 5 kHz channel still misses 5% at slow on the
       extracted conveyor (listed as channel_5k_thd).
     - thd_a (``tran_a`` at slow); ``make channel-5k``
   * - N13
     - Found on the extracted conveyor: the input conveyor's x loop kept 31 deg at fast and 44 deg
       at slow, against 59.5 and 76 deg on the schematic. At fast the wells and wiring on ``a`` and
       ``x`` lowered the output pole; at slow the follower of the level-shifted mirror, biased by a
       0.42 um sink, put a resonance near 60 kHz inside the loop.
     - blocked pm1 (the x-loop row) at fast and slow
     - The class-AB quiescent current is doubled (10 nA into the sense), the Miller capacitor is
       larger, and the mirror followers and their sinks are four times wider at the same density.
     - pm1 (``stb``); ``signoff/ccii.toml`` ccii_pm
   * - N14
     - With +50 nA in ``iin`` at ff, 0.55 V, 70 C, high passives, the input conveyor's x loop
       kept 34.6 deg, 2.1 dB gain margin.
     - blocked pm_iin1
     - Nulling resistor about 1 Mohm, Miller capacitor 2.5 pF.
     - ``stb_iin``; ``signoff/crossed.toml``
   * - K5
     - The drawn conveyor was 1064 by 87 um (92,761 um2) for 22,944 um2 of devices: rows as tall as
       their tallest piece, empty row and channel space, replicas 33 to 38 um off their pairs'
       centroids, and the battery sets and rs/rsr as single blocks far apart.
     - blocks the bank's area
     - Redrawn in four rows on two channels with the MIM units over the battery and resistor rows,
       the pairs with their replicas on the centre (m1n m2n mrn m2n m1n), each battery set and
       rs/rsr interleaved in common centroid, and the resistors in a block of their own:
       29,949 um2, DRC clean, 71 devices and 14 ports match (``doc/notes/ccii_layout.rst``).
     - ``signoff run signoff/ccii.toml`` (drc, lvs, figure ccii.area_um2); fault
       ``m5_well_on_vdd``
   * - K5, wells
     - ``layout/wells.tcl`` took the tt cards at every corner and left out the sidewall's corner
       factor, so the added well capacitance was low at slow (the ss pw2dn area term is 1.189 of
       nominal against 0.982 at tt).
     - minor
     - The cards are taken at ss, where both junctions are largest: the combined models' pw2dn with
       its sidewall scaled by the same corner factor (0.4631 fF/um2, 0.4533 fF/um), and the ngspice
       ps2nw card with the ss factors (0.1023 fF/um2, 0.6056 fF/um). 2731 fF over the 76 wells of
       the redrawn conveyor.
     - ``make extracted``; every row on the extracted conveyor
   * - K6
     - ``step_settle`` could not fail. ``range_step`` ran with no input signal, so ``p`` and ``q``
       moved less than 0.03 mV at a change and the row read 0 ms.
     - a check that cannot fail
     - A 1768 Hz sine of 100 nA pp from the bench's source runs through both changes. At the
       geometric mean of the two centre frequencies both ranges pass it at the same gain, 39 deg
       apart. Two copies of the channel with their own fixtures are held in A and in B, and the
       settling time is the time until the driven output stays within 1% of the held copy's
       amplitude. The deck stops if the ranges give the same output, a held copy has no tone, or
       the driven and held copies differ by 0.2% before the change (4e-6% in the runs):
       0.418 / 0.649 / 0.332 ms at tt / slow / fast, the longer of A to B and B to A.
     - step_settle in ``range_step``
   * - K7
     - The reason listed for clocking the logic at 20 kHz in ``range_step`` did not hold: a clock
       made inside the Verilog costs the transient no time points.
     - a listed exception that need not stand
     - The co-simulated wrapper makes the 1 MHz clock and keeps 2000 settling cycles; ``rst_n``
       and ``range_req`` still cross from SPICE sources and ``rng`` leaves through
       sky130_fd_sc_hd__buf_2 and 1 kOhm. settling_ms reads 2 at every corner; the three-copy
       run takes 283 / 291 / 236 s at tt / slow / fast. At slow the first run stopped on ivlng's time
       reversal error at an output edge, fixed by time points at the logic's four output edges
       (doc/notes/range_ctl.rst). The pending row range_step_clock is removed.
     - ``range_step`` (settling_ms, step_settle)
   * - K8
     - The model's tanh clip was fitted by a search that ended on its upper limit (vdd/2) at every
       corner, so the model's THD (0.84% at 100 nA pp, range A, tt) was high at tt and a third of
       the transistors' at slow, and the datasheet plotted it as the channel's.
     - misleading model
     - The clip is removed: the model is linear and its note and the datasheet say so. The THD
       against level in the datasheet comes from transistors: ``make thd-level`` runs ``tran_a``
       and ``tran_b`` at 100, 150, 200 and 300 nA pp at tt, slow and fast into
       ``records/thd_level.txt``. ``make model-thd`` is gone; ``make model-spectrum`` reruns the
       ``model`` bench every time. Without the clip the RMS row reads 0.773 / 4.31 / 1.38% at tt / slow / fast, against
       2.06 / 4.37 / 2.01% before. The input range at 5% THD is 169 nA pp (range A, slow).
     - ``tests/model.test`` (linear-1); ``tests/thd_level.test``; model_rms; ``make thd-level``
   * - K9
     - An unknown ``rng`` (x or z) gave range A in the model without a message.
     - hides an unreset range logic
     - ``iout`` is NaN while ``rng`` is unknown, with one ``$error`` each time it becomes unknown;
       the states run on in the last range.
     - ``tests/model.test`` (unknown-1 to unknown-4)
   * - K10
     - The datasheet left out the test source and load, the input range, the DC limits of ``iin``
       and ``iout``, the power-up order, a driven range-change timing, and that the conveyor has
       47 transistors around the specified eight-transistor core.
     - integrator
     - Sections added, each figure with its run: test conditions, input range from
       ``make thd-level``, pin levels from ``signoff sim records/records.toml pins_dc``, power-up,
       range change from ``range_step``, and the conveyor's transistor count with the figures of
       the first cut and the first class-AB attempt that forced the added devices.
     - ``doc/datasheet.rst``; ``records/thd_level.txt``; ``pins_dc``
   * - K1
     - At slow, with y between vcm - 60 mV and vcm, neither rail regulator followed y, each half
       was a tail-less pair, and x/y read 0.937 at vcm - 30 mV. A 5% error in one y-side mirror
       device moved x/y by 1.9%, which set the spread of the mismatch rows.
     - blocks the follower requirement; risks mc_gain
     - Lower-density pairs (n 100/0.5, p 150/1 at about 7 nA) leave both rails room at vcm at slow,
       and every mirror output into ``a`` sits near its input's voltage, with the p return mirror
       2% wide to equalise the two halves' offsets. Largest |x/y - 1| at 10 Hz over vcm +- 105 mV:
       0.53 / 0.52 / 0.33% at tt / slow / fast (schematic). In mismatch samples at slow x2/P stays
       between 0.992 and 0.999, but the lowest gain sample keeps only 0.49 dB from -7.5 dB
       (z-to-x match of the output devices; listed).
     - ccii_follow (``ccii_op`` follow_err_pct, track_min); mc_gain_a, mc_gain_b
   * - L1
     - At 8 nA per 50/2 side the two DTMOS gate voltages add to 0.484 V at ss, 0 C against
       0.45 V, so the halves cannot overlap at slow.
     - blocks K1 as first written
     - The n gate voltage at ss follows width only, the p gate voltage drops 30 mV per halving of
       length (scratch DC sweep), so the n pair went wider and the p pair shorter and wider. The
       cost is Cy (0.2 to 0.5 pF a conveyor on the schematic) and a p half that leaks at ff,
       70 C; Rx stays 2 to 6% of R2.
     - ``ccii_op`` (track_min, cy_pf, rx_ohm); f0 rows
   * - K2
     - At fast the n replica's Vds was 29 mV at y = vcm + 60 mV and 14 mV at +105 mV, because its
       drain was the pass gate, whose window moves by 0.1 V between the corners.
     - risks gain and THD at fast
     - Folded regulators: a common-gate device holds each replica's drain and the feed less the
       replica current is integrated on its own node, which drives the pass gate. The n replica
       keeps 136 mV at fast against 118 mV. The p replica keeps only 50.4 mV at fast with y at
       vcm - 105 mV, because the p DTMOS leaks below its gate there; a leakage boost that raised it
       to 86 to 114 mV cost the x-loop margin and THD. Listed.
     - ccii_replica (``ccii_op`` replica_margin_mv: +51.8 / +97.5 / -67.9 mV)
   * - K3
     - ``stb`` took the margin of the other levels where a rail was out of regulation and never
       sampled the handover levels, so a case with no regulating loop passed.
     - a check that cannot fail
     - Eight levels of P (vcm, +-105, -75, -60, -30, +30, +60 mV); a rail counts as regulating only
       with a loop gain above 2 at 10 Hz (a wound-up integrator reads below 1), and a level where
       neither rail of a conveyor does prints
       0 deg for both of its rail rows. pm_regp1 and pm_regp2 now hold at every corner.
     - pm_reg1, pm_reg2, pm_regp1, pm_regp2 (``stb``)
   * - K4
     - The z stage was drawn at 0.97 of x to offset the Miller current and vx/ro that x conveys,
       which cannot hold in both ranges (-5.52 and -6.01 dB at tt).
     - margin of gain rows
     - z is the size of x, and twins of the mirror outputs into ``a`` return the Miller current to
       z. -5.86 dB (range A) and -5.98 dB (range B) at tt on the extracted conveyor
       (``make f0-attempts``, ``variants/f0_attempt_a.txt``).
     - gain_a, gain_b (``ac_a``, ``ac_b`` peak_db); fault ``z_stage_extra_finger``
   * - L5
     - The bank's 5 kHz channel (15.9 pF) read f0 10.4% above its formula at tt, -4.49 / -4.21 dB
       at tt / fast and 6.78% THD at slow on the previous conveyor.
     - blocks the bank
     - Run on a variant with half the capacitor units, on the extracted conveyor: f0 +1.90% from
       its formula at tt, -5.98 to -5.61 dB, THD 2.07 / 8.45 / 4.64% at tt / slow / fast. THD at
       slow misses 5% and is listed (channel_5k_thd). The schematic of the conveyor as first
       settled read 4.77% there; the x-loop margins of the extracted cell (N13, N14) then took
       2.5 pF and a higher class-AB current, which lower the loop gain at 3.5 kHz.
     - ``make channel-5k`` (``variants/channel_5k.tcl``)
