# Pocalis

Pocalis is one channel of an analog filter bank for a hearing-aid chip on SKY130. It is a
current-mode band-pass at 2.5 kHz (range A) or 1.25 kHz (range B) with Q = 1/2 and a passband
current gain of 1/2, built from two DTMOS second-generation current conveyors, a res_xhigh_po
resistor network and a switched cap_mim_m3_1 bank. It runs from 0.45 to 0.55 V over 0 to 70 C
and draws about 0.8 uA at 0.5 V with its 50 nA reference. Every block is a transistor-level
SPICE subcircuit. The conveyor `ccii` is drawn in Magic (`layout/ccii.tcl`), and every row of the
specification simulates its extraction; the other blocks are not drawn yet. The range logic
`rtl/range_ctl.sv` (sky130hd, 1.8 V) selects the range, and a real-number SystemVerilog model
`model/pocalis_bpf.sv` stands in for the channel in the chip's simulations. The datasheet is
`doc/datasheet.rst`.

```
                   vcm                               vcm
                    |                                 |
  iin --> x [ CCII1 ] y -- vcm                        R1
                 z -------------------------------- p ---- y [ CCII2 ] x ---- R2 ---- q
                                                    |           z                     |
                                                 C1 + C1b       |                  C2 + C2b
                                                    |           +--> iout             |
                                                   vss                               vss

  bias_tree   iref --> vbn vbp --> bias legs of each ccii
  capbank     rng --> two-stage driver --> DTMOS switches on the bottom plates of C1b, C2b
```

Iout/Iin = -s R1 C2 / ((1 + s R1 C1)(1 + s R2 C2)), with R1 = R2 = 2 Mohm and C1 = C2 =
31.8 pF in range A. Range B doubles both capacitors. A high level on `rng` selects range B.

## Results

The corners are tt (0.5 V, 27 C), slow (ss, 0.45 V, 0 C, R and C high) and fast (ff, 0.55 V,
70 C, R and C low). Every figure below except the class-AB record comes from the extracted
conveyor of `make extracted` (the drawn `ccii`, Magic's capacitance and the drawn wells'
junctions) with the schematic bias tree, resistor network and capacitor bank. Every figure of
this revision comes from one `.ci/run` on a clean clone of commit 749f503 (137 passed, 0 failed:
`signoff/ccii.toml` OPEN, `signoff/crossed.toml` PASS, `signoff/pocalis.toml` OPEN, with every
failed row on `signoff/pending`), except the input range and the class-AB record, which name
their records. `signoff sim CONFIG BENCH --corner
CORNER --samples N` runs any single row, with the configuration, testbench and samples named in
the last column.

| figure | limit | tt | slow | fast | source, command |
|---|---|---|---|---|---|
| range A f0 (Hz) | 1750 to 3250 | 2539 | 1825 | 3754 (missed) | extracted, `signoff/pocalis.toml ac_a`, 0 |
| range B f0 (Hz) | 875 to 1625 | 1277 | 921 | 1872 (missed) | extracted, `signoff/pocalis.toml ac_b`, 0 |
| f0 against the formula of the drawn R and C, A / B (%) | 10 at most, tt | 2.0 / 1.6 | 1.5 / 1.5 | 2.6 / 1.4 | extracted, `ac_a`, `ac_b`, 0 |
| peak gain, A / B (dB) | -7.5 to -4.5 | -5.86 / -5.98 | -6.08 / -6.16 | -5.97 / -6.12 | extracted, `ac_a`, `ac_b`, 0 |
| THD at 100 nA pp, A / B (%) | 5 at most | 0.67 / 0.27 | 3.33 / 1.58 | 1.39 / 0.46 | extracted, `tran_a`, `tran_b`, 0 |
| input range, largest input at f0 for 5% THD, A / B (nA pp) | | 246 / above 300 | 169 / 264 | 279 / above 300 | extracted conveyor of an earlier revision, `make thd-level` (`records/thd_level.txt`), interpolated between 100, 150, 200 and 300 nA pp; not rerun on this conveyor (listed) |
| transient gain at f0, A / B (dB) | -7.5 to -4.5 | -5.87 / -5.98 | -6.11 / -6.17 | -5.97 / -6.12 | extracted, `tran_a`, `tran_b`, 0 |
| supply power, A / B (uW) | 1.5 at most, tt | 0.389 / 0.399 | 0.354 / 0.355 | 0.441 / 1.005 | extracted, `power`, 0 |
| x-loop margin, input / output conveyor, levels of P (deg) | 45 at least | 67.3 / 74.7 | 73.6 / 78.0 | 58.4 / 70.3 | extracted, `stb`, 0 |
| x-loop margin, input / output conveyor, input current -50 to +50 nA (deg) | 45 at least | 64.8 / 74.8 | 68.8 / 78.0 | 55.6 / 70.6 | extracted, `stb_iin`, 0 |
| the same at ff, 0.55 V, 70 C with high passives (deg) | 45 at least | | | 71.0 / 81.4 | extracted, `signoff/crossed.toml stb_iin`, 0 |
| n rail regulator margin, input / output conveyor (deg) | 45 at least | 69.2 / 67.5 | 76.8 / 65.7 | 74.0 / 73.0 | extracted, `stb`, 0 |
| p rail regulator margin, input / output conveyor (deg) | 45 at least | 88.3 / 80.6 | 98.8 / 83.9 | 96.6 / 89.5 | extracted, `stb`, 0 |
| class-AB bias loop margin, input / output conveyor (deg) | 45 at least | 74.0 / 74.0 | 66.3 / 66.3 | 88.5 / 88.6 | extracted, `stb`, 0 |
| output conveyor's follower error at 10 Hz, largest over y = vcm +- 105 mV in 15 mV steps (%) | 1 at most | 0.38 | 0.69 | 0.29 | extracted, `ccii_op`, 0 |
| rail replica drain-source voltage less 4kT/q, smallest over the same steps (mV) | 0 at least | 51.7 | 98.2 | -69.2 (missed, listed) | extracted, `ccii_op`, 0 |
| output conveyor's x-loop margin with its channel loads (deg) | 45 at least | 74.7 to 77.9 | 78.0 to 87.6 | 70.3 to 78.8 | extracted, `signoff/ccii.toml ccii_loop`, 0 |
| power-up settling (ms) | 2 at most | 0.84 | 1.16 | 0.78 | extracted, `startup`, 0 |
| switch gate after power-up, A / B (mV from its rail) | 20 at most | 0.002 / 0.73 | 0.002 / 0.33 | 0.082 / 8.9 | extracted, `startup`, 0 |
| output settled after a range change under a 1768 Hz tone, range logic at 1 MHz (ms) | 2 at most | 0.431 | 0.659 | 0.320 | extracted, `range_step`, 0 |
| f0 over 40 mismatch samples, A / B (Hz) | as f0 | | 1805 to 1845 / 912 to 931 | | extracted, `ac_a`, `ac_b`, 40 |
| peak gain over 40 mismatch samples, A / B (dB) | as gain | | -6.58 to -5.37 / -6.62 to -5.51 | | extracted, `ac_a`, `ac_b`, 40 |
| noise referred to the input, 300 Hz to 8 kHz (nA rms) | 0.5 at most (stretch) | 0.111 | 0.106 | 0.099 | extracted, `noise`, 0 |
| f0 at 0.4 V, A / B (Hz) | as f0 (stretch, tt) | 2541 / 1274 | | | extracted, `ac_a`, `ac_b`, 0 |
| quiescent current of m5 and m6, both conveyors (nA) | well below 50 | 30.1 | 30.6 | 30.2 | schematic, `records/records.toml ccii_ab --schematic`, 0 |
| model against transistors, worse range: f0 / peak gain / multi-tone RMS (%) | 5 at most | 0.177 / 0.484 / 1.08 | 0.407 / 0.481 / 4.20 | 0.252 / 0.419 / 1.39 | model, extracted, `model`, 0 |
| range logic: testbench failures / outputs unknown after reset | 0 | 0 / 0 | | | RTL, `logic` (no corner) |
| range logic routed: violations / worst setup slack / worst hold slack (ns), slow and fast Liberty, 5% derate | 0 / 0 at least / 0 at least | 0 / 3.937 / 0.154 | | | routed, `flow` (no corner) |
| conveyor layout: DRC, LVS, area | clean, match | no violation, 71 devices match, 29949 um2 | | | drawn, `signoff run signoff/ccii.toml` |

The model rows compare the real-number model, with the parameters that the `model` testbench
characterises at each corner, against the transistors in the same run (`doc/notes/model.rst`).
The range logic's testbench, reset test and flow are described in `doc/notes/range_ctl.rst`; in
`range_step` the logic runs in Icarus through `d_cosim` at its 1 MHz clock, made inside the
co-simulated module, with 2000 settling cycles. That bench drives a 1768 Hz tone of 100 nA pp
through both range changes and takes the settling time from the difference between the driven
channel and copies held in the new range.
The phase margins are the lowest of both ranges over eight levels of P (vcm, vcm +- 105 mV and
the handover levels vcm - 75, - 60, - 30, + 30 and + 60 mV); a level at which neither rail of a
conveyor regulates prints 0 deg for its rail rows. The `stb_iin` rows set the level instead by a
DC current into `iin` (+-50, +-40, +-30 nA and none), so that the input conveyor's x stage carries
the input current, and take the smallest margin over every unity-gain crossing; its gain margin
is at least 9.8, 8.5 and 9.6 dB at tt, slow and fast, and 7.5 dB at ff, 0.55 V, 70 C with high
passives. The f0 rows at fast miss because the passives alone move f0 by 1.47 times at that
corner; they name the three attempts recorded by `make f0-attempts` in `variants/f0_attempt_a.txt`
to `_c.txt` (`doc/notes/rnet.rst`). `signoff run signoff/pocalis.toml` simulates the bias tree,
the resistor network and the capacitor bank from their netlists, as they are not drawn yet, and
says so in a note. In `signoff/ccii.toml` the same blocks around the drawn conveyor keep the row `ccii_pm` from
counting as judged on layout, so it stands in `signoff/pending` with its figures, together with
the f0 rows at fast and the four-channel bank, which is not built yet. The four planted faults
(`[[fault]]` in both configurations) are a single-inverter range driver, a z stage one finger too
wide, m5's well on vdd in the layout, and the range logic's second synchroniser flop bypassed.
The crossed corners are in `doc/notes/crossings.rst`.

## Use

    make              # the channel at typical in both ranges, one line of figures a testbench
    make test         # draws and extracts the conveyor, runs the unit tests, every sign-off
                      # configuration and prints the pending list
    make layout       # draws the conveyor into build/layout from cells/ccii.spice
    make extracted    # the layout, then the netlist that the rows simulate (build/extracted_own)
    make layout-png   # redraws doc/ccii_layout.png
    make f0-attempts  # the three recorded f0 attempts of doc/notes/rnet.rst, on patched copies,
                      # written to variants/f0_attempt_a.txt to _c.txt
    make crossings    # ac_a and ac_b with 40 mismatch samples at the crossed corners
    make channel-5k   # ac_a and tran_a at three corners with half the capacitor units, the load
                      # of the bank's 5 kHz channel, on a patched copy
    make cosim        # compiles the range logic for the d_cosim instance of range_step
    make plots        # redraws the datasheet plots in doc/ from fresh runs, the THD plot from
                      # records/thd_level.txt (needs gnuplot)
    make thd-level    # THD on transistors at 100 to 300 nA pp, three corners, both ranges, with
                      # the input range at 5% THD, into records/thd_level.txt (about 40 minutes)
    make model-spectrum  # output spectrum of the model on a long multi-tone record

`make test` ends on a line `N passed, N failed`, counting each unit test and each sign-off
configuration. CI runs `.ci/run`, which installs what is
missing and calls `make test`.

## Required tools

- `signoff`, the sign-off command of this machine, run as `signoff run signoff/pocalis.toml`,
  `signoff run signoff/ccii.toml` and `signoff run signoff/crossed.toml`. Its last line is the
  verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
  is on `signoff/pending`.
- ngspice 45, with the sky130A kit under `$PDK_ROOT`.
- Magic 8.3 with the kit's sky130A technology files, for `make layout` and `make extracted`.
- Tcl 8.6 with tcltest, for the measurement code, its tests and `layout/wells.tcl`.
- KLayout's Python module (`$PYTHON_EXE`), for `make layout-png` only.
- Icarus Verilog 13 and ngspice's Icarus co-simulation library (`ivlng.so`), for the model, the
  range logic's testbench and the `range_step` testbench.
- OpenROAD-flow-scripts in `$FLOW_HOME` with OpenROAD and Yosys, for `flow/run.sh`.
- gnuplot (Debian's `gnuplot-nox`), for `make plots` only; CI makes no plots.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | `ccii`, `bias_tree`, `rnet`, `capbank` and the top cell `pocalis_ch` |
| `benches/` | ngspice testbenches |
| `tcl/` | measurement library, the post scripts of the AC and transient benches and the driver of `make thd-level` |
| `layout/` | the Magic script of the conveyor, the well junction script of its extraction and the plot script |
| `model/` | the real-number model, its characterisation bench and the long model records |
| `rtl/`, `tb/`, `flow/` | the range logic, its testbench and reset test, its OpenROAD flow script |
| `signoff/` | `pocalis.toml`, `ccii.toml` for the drawn conveyor, `crossed.toml` for the x loops at fast transistors with high passives, the locked limits and `pending` |
| `tests/` | tests of the measurement code and the model, their generated cases, the multi-tone generator and the planted faults |
| `crossings/`, `records/`, `variants/` | configurations, records and patches of the runs outside CI: crossed corners, the class-AB record, the pin levels, the THD-against-level record of `make thd-level`, the f0 attempts |
| `doc/` | the datasheet and its plots (`doc/plots/` draws them), design notes of each block and the design review |
