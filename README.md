# Pocalis

Pocalis is one channel of an analog filter bank for a hearing-aid chip on SKY130. It is a
current-mode band-pass at 2.5 kHz (range A) or 1.25 kHz (range B) with Q = 1/2 and a passband
current gain of 1/2, built from two DTMOS second-generation current conveyors, a res_xhigh_po
resistor network and a switched cap_mim_m3_1 bank. It runs from 0.45 to 0.55 V over 0 to 70 C
and draws about 0.5 uA at 0.5 V with its 50 nA reference. Every block is a transistor-level
SPICE subcircuit. The conveyor `ccii` is drawn in Magic (`layout/ccii.tcl`), and the other blocks
are not drawn yet.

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

Schematic figures from `signoff run signoff/pocalis.toml`. The corners are tt (0.5 V, 27 C),
slow (ss, 0.45 V, 0 C, R and C high) and fast (ff, 0.55 V, 70 C, R and C low).

| figure | limit | tt | slow | fast |
|---|---|---|---|---|
| range A f0 (Hz) | 1750 to 3250 | 2560 | 1840 | 3749 (missed) |
| range B f0 (Hz) | 875 to 1625 | 1274 | 920 | 1851 (missed) |
| f0 against the formula of the drawn R and C, A / B (%) | 10 at most, tt | 2.8 / 1.4 | | |
| peak gain, A / B (dB) | -7.5 to -4.5 | -5.31 / -5.62 | -5.35 / -5.64 | -5.29 / -5.68 |
| THD at 100 nA pp, A / B (%) | 5 at most | 0.42 / 0.12 | 12.9 / 9.2 (missed) | 1.6 / 1.1 |
| transient gain at f0, A / B (dB) | -7.5 to -4.5 | -5.30 / -5.61 | -5.46 / -5.69 | -5.30 / -5.68 |
| supply power, A / B (uW) | 1.5 at most, tt | 0.248 / 0.264 | | |
| x-loop phase margin, CCII1 / CCII2 (deg) | 45 at least | 55.2 / 82.4 | run void (missed) | 55.8 / 78.5 |
| rail regulator phase margin, CCII1 / CCII2 (deg) | 45 at least | 80.4 / 80.6 | run void (missed) | 86.7 / 84.7 |
| power-up settling (ms) | 2 at most | 0.85 | 1.21 | 0.59 |
| mismatch, 40 samples: f0 A / B (Hz) | as f0 | | 1831 to 1852 / 916 to 926 | |
| mismatch, 40 samples: gain A / B (dB) | as gain | | -5.47 to -5.22 / -5.76 to -5.50 | |
| noise referred to the input, 300 Hz to 8 kHz (nA rms) | 0.5 at most (stretch) | 0.051 | 0.048 | 0.057 |
| range A / B at 0.4 V, tt (Hz) | as f0 (stretch) | 2566 / 1272 | | |

The phase margins are the lowest of both ranges with P at vcm and vcm +- 105 mV. The tt and
fast values come from the `stb` run logs of the same run, because the slow run is void: with P
at vcm + 105 mV the output conveyor's input pair has no drain headroom left at slow, and its x
loop has no gain. The same headroom loss causes the THD at slow. The f0 rows at fast miss
because the passives alone move f0 by 1.47 times at that corner. Every unmet row, and every part
not built yet, is listed with its reason in `signoff/pending`.

## Use

    make          # the channel at typical in both ranges, one line of figures a testbench
    make test     # unit tests of the measurement code, the whole sign-off run and the pending list
    make layout   # draws the conveyor into build/layout from cells/ccii.spice
    make layout-png   # redraws doc/ccii_layout.png

`make test` ends on a line `N passed, N failed`. CI runs `.ci/run`, which installs what is
missing and calls `make test`.

## Required tools

- `signoff`, the sign-off command of this machine, run as `signoff run signoff/pocalis.toml`. Its
  last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
  everything that failed is on `signoff/pending`.
- ngspice 45, with the sky130A kit under `$PDK_ROOT`.
- Tcl 8.6 with tcltest, for the measurement code and its tests.
- Magic 8.3 with the kit's sky130A technology files, for `make layout`, and KLayout's Python
  module (`$PYTHON_EXE`) for `make layout-png`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | `ccii`, `bias_tree`, `rnet`, `capbank` and the top cell `pocalis_ch` |
| `benches/` | ngspice testbenches |
| `tcl/` | measurement library and the post scripts of the AC and transient benches |
| `layout/` | the Magic script of the conveyor, its LVS parameter file and the plot script |
| `signoff/` | `pocalis.toml`, `ccii.toml` for the drawn conveyor, the locked limits and `pending` |
| `tests/` | tests of the measurement code, their generated cases, and the planted faults |
| `doc/` | design notes of each block and the design review |
