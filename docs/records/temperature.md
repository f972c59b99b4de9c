# Q and the onset code over temperature, the codes held

Written by `benches/records/gather.py` from the runs of `make record-temperature`; do not edit by hand.

At each process the whole filter is trimmed to Q = 30 by the benches' trim (benches/trim.ctl) at 27, -40 and 85 C, and each trim's codes are held while the temperature moves from -40 to 85 C in 5 C steps, with 27 C added (benches/records/temperature.sp). At each hold temperature the record reads the held codes as one trial of the trim (benches/records/trial.ctl, the trim's own lines: f0 at the peak, Q as f0 over the half-power width, and the tank stable where the output's phase falls through f0) and Iref. At -40, -15, 10, 27, 50 and 85 C it also finds the onset code at the held bank code: the lowest Q code whose tank oscillates (phase rising through f0), by bisection between the held code and the ends of the Q code's range in at most 8 trials (benches/records/onset.ctl); a trial without half-power points would count as oscillating. The margin is the onset code less the held code. A row holds where Q is within 27 to 33 on a stable tank.

The corners pair process and passives as the sign-off does: tt with typical passives (tt_typ), ss with wcs (ss_wcs), ff with bcs (ff_bcs), at 1.2 V. Their header sets 27 C and the deck moves the temperature itself with `option temp` before each trim and each hold. The record fails unless Iref at option temp 27 C equals Iref at the header's 27 C (within 1e-4) and moves between -40 and 85 C, and unless the held Q at a trim's own temperature equals the trim's. The cross-check below holds the trims that option temp makes at -40, 27 and 85 C to those of the onset run, whose header sets the sign-off corner's temperature; a difference fails the record.

The onset table below comes from a second run at the four sign-off corners with their own temperatures (benches/records/onset.sp): the trim to Q = 30 and to Q = 80, Q at the reset code qc = 0 at the Q = 30 bank code, the onset code above each trimmed code at its bank code, and the same trims run from the reset code in two passes as the datasheet's procedure for silicon.

Failures met: the first deck echoed each held row after the onset search, whose trials had overwritten the held trial's results (at tt the codes trimmed at 27 C read Q -2235 at 27 C). Fix: the held trial's results are kept before the search, and the record fails unless the held Q at a trim's own temperature equals the trim's. The rows first went to the deck's log, where ngspice's notes on stderr broke some of them. Fix: they are echoed into temperature_rows.txt and onset_rows.txt.

Commands: `signoff sim docs/records/records.toml temperature --corner tt_typ,ss_wcs,ff_bcs -j 2 --out build/records/temperature` and `signoff sim docs/records/records.toml onset --corner tt,ss_cold,ss_hot,ff_cold -j 2 --out build/records/onset`. docs/records/records.toml includes signoff/qbpf.toml, so the cells and extraction are the sign-off's. Transistors: the whole filter's AC, as the trim measures it. The netlist: extracted layout (capacitance only) of cap_bank, neg_gm, tail_dac; schematic of gm_in, buffer, bias, with the top level's marked wire loads.

Minutes a corner, as the records timed themselves: temperature tt_typ 4.5, ss_wcs 4.8, ff_bcs 4.7; onset tt 1.7, ss_cold 1.7, ss_hot 1.4, ff_cold 2.3.

![Q and the onset margin against temperature, codes held](../plots/temperature.png)

*Q and the onset margin against temperature, codes held: the commands above. Transistors: the whole filter's AC, as the trim measures it.*

## Failures

None: every corner ran and wrote its tables.

## Re-trim rule

Re-trim after a temperature step of more than 5 C: every step up to 5 C kept Q within 27 to 33 on a stable tank at every process and trim temperature, and the first step that did not was 10 C (ff_bcs trimmed at 85 C, cooling). Linear in Q between the hold temperatures either side, Q leaves 27 to 33 first after a step of 9.9 C (ff_bcs trimmed at 85 C, cooling).

| corner | trimmed at | fc / qc | Q at trim | step | held up to | first step that failed | Q leaves 27 to 33, interpolated |
|---|---|---|---|---|---|---|---|
| tt_typ | 27 C | 14 / 24 | 30.33 | cooling | 7 C | 12 C | 10.1 C |
| tt_typ | 27 C | 14 / 24 | 30.33 | heating | 13 C | 18 C | 15.3 C |
| tt_typ | -40 C | 14 / 8 | 29.93 | heating | 10 C | 15 C | 15.0 C |
| tt_typ | 85 C | 14 / 43 | 30.00 | cooling | 10 C | 15 C | 10.3 C |
| ss_wcs | 27 C | 6 / 25 | 29.92 | cooling | 12 C | 17 C | 12.0 C |
| ss_wcs | 27 C | 6 / 25 | 29.92 | heating | 13 C | 18 C | 13.9 C |
| ss_wcs | -40 C | 6 / 8 | 29.61 | heating | 10 C | 15 C | 13.6 C |
| ss_wcs | 85 C | 6 / 46 | 29.93 | cooling | 10 C | 15 C | 10.8 C |
| ff_bcs | 27 C | 23 / 20 | 29.82 | cooling | 7 C | 12 C | 12.0 C |
| ff_bcs | 27 C | 23 / 20 | 29.82 | heating | 8 C | 13 C | 12.8 C |
| ff_bcs | -40 C | 24 / 7 | 29.26 | heating | 10 C | 15 C | 11.5 C |
| ff_bcs | 85 C | 23 / 37 | 30.04 | cooling | 5 C | 10 C | 9.9 C |

## Onset code at the sign-off corners

Trimmed at each corner's own temperature, 1.2 V. The margin is the onset code less the trimmed Q code: that many codes up, the tank oscillates.

| corner | Q at qc 0 (Q = 30 fc) | Q = 30: fc / qc | Q | onset code | margin (codes) | Q = 80: fc / qc | Q | onset code | margin (codes) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 15.93 | 14 / 24 | 30.33 | 64 | 40 | 14 / 48 | 80.28 | 64 | 16 |
| ss_cold | 21.69 | 6 / 8 | 29.61 | 44 | 36 | 6 / 29 | 78.50 | 44 | 15 |
| ss_hot | 13.12 | 6 / 46 | 29.93 | 100 | 54 | 6 / 79 | 81.78 | 100 | 21 |
| ff_cold | 21.29 | 24 / 7 | 29.26 | 36 | 29 | 23 / 23 | 80.74 | 35 | 12 |

## Trim from the reset code

The same trims as the datasheet's procedure for silicon runs them: trim.ctl with trim_from_code set, its first bank search at the reset code qc = 0, then once more with the first bank search at the Q code that the first pass found. Beside them, the benches' search, whose first bank search runs at qc = 32. In AC an oscillating trial leaves no ring, so the wait after one is not part of this run.

| corner | target Q | bench search: fc / qc | Q | first pass from qc 0: fc / qc | Q | second pass: fc / qc | Q | second pass on the bench's codes |
|---|---|---|---|---|---|---|---|---|
| tt | 30 | 14 / 24 | 30.33 | 14 / 24 | 30.33 | 14 / 24 | 30.33 | yes |
| tt | 80 | 14 / 48 | 80.28 | 14 / 48 | 80.28 | 14 / 48 | 80.28 | yes |
| ss_cold | 30 | 6 / 8 | 29.61 | 6 / 8 | 29.61 | 6 / 8 | 29.61 | yes |
| ss_cold | 80 | 6 / 29 | 78.50 | 6 / 29 | 78.50 | 6 / 29 | 78.50 | yes |
| ss_hot | 30 | 6 / 46 | 29.93 | 6 / 46 | 29.93 | 6 / 46 | 29.93 | yes |
| ss_hot | 80 | 6 / 79 | 81.78 | 6 / 79 | 81.78 | 6 / 79 | 81.78 | yes |
| ff_cold | 30 | 24 / 7 | 29.26 | 24 / 8 | 30.58 | 24 / 8 | 30.58 | no |
| ff_cold | 80 | 23 / 23 | 80.74 | 23 / 24 | 89.03 | 23 / 23 | 80.74 | yes |

## Cross-check of the temperature

The Q = 30 trim at each sign-off corner's temperature: option temp in the temperature run against the corner's header in the onset run.

| sign-off corner | temperature run | fc / qc, option temp | fc / qc, header | Q, option temp | Q, header | onset, option temp | onset, header | agree |
|---|---|---|---|---|---|---|---|---|
| tt | tt_typ at 27 C | 14 / 24 | 14 / 24 | 30.3331 | 30.3331 | 64 | 64 | yes |
| ss_cold | ss_wcs at -40 C | 6 / 8 | 6 / 8 | 29.6136 | 29.6136 | 44 | 44 | yes |
| ss_hot | ss_wcs at 85 C | 6 / 46 | 6 / 46 | 29.9252 | 29.9252 | 100 | 100 | yes |
| ff_cold | ff_bcs at -40 C | 24 / 7 | 24 / 7 | 29.2551 | 29.2551 | 36 | 36 | yes |

## Onset code over temperature

The onset code at each trim's held bank code and the held code's margin below it.

| corner | temperature (C) | trim 27 C: fc / qc | onset | margin | trim -40 C: fc / qc | onset | margin | trim 85 C: fc / qc | onset | margin |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_typ | -40 | 14 / 24 | 41 | +17 | 14 / 8 | 41 | +33 | 14 / 43 | 41 | -2 |
| tt_typ | -15 | 14 / 24 | 49 | +25 | 14 / 8 | 49 | +41 | 14 / 43 | 49 | +6 |
| tt_typ | 10 | 14 / 24 | 58 | +34 | 14 / 8 | 58 | +50 | 14 / 43 | 58 | +15 |
| tt_typ | 27 | 14 / 24 | 64 | +40 | 14 / 8 | 64 | +56 | 14 / 43 | 64 | +21 |
| tt_typ | 50 | 14 / 24 | 74 | +50 | 14 / 8 | 74 | +66 | 14 / 43 | 74 | +31 |
| tt_typ | 85 | 14 / 24 | 92 | +68 | 14 / 8 | 92 | +84 | 14 / 43 | 92 | +49 |
| ss_wcs | -40 | 6 / 25 | 44 | +19 | 6 / 8 | 44 | +36 | 6 / 46 | 44 | -2 |
| ss_wcs | -15 | 6 / 25 | 53 | +28 | 6 / 8 | 53 | +45 | 6 / 46 | 53 | +7 |
| ss_wcs | 10 | 6 / 25 | 63 | +38 | 6 / 8 | 63 | +55 | 6 / 46 | 63 | +17 |
| ss_wcs | 27 | 6 / 25 | 70 | +45 | 6 / 8 | 70 | +62 | 6 / 46 | 70 | +24 |
| ss_wcs | 50 | 6 / 25 | 81 | +56 | 6 / 8 | 81 | +73 | 6 / 46 | 81 | +35 |
| ss_wcs | 85 | 6 / 25 | 100 | +75 | 6 / 8 | 100 | +92 | 6 / 46 | 100 | +54 |
| ff_bcs | -40 | 23 / 20 | 35 | +15 | 24 / 7 | 36 | +29 | 23 / 37 | 35 | -2 |
| ff_bcs | -15 | 23 / 20 | 41 | +21 | 24 / 7 | 43 | +36 | 23 / 37 | 41 | +4 |
| ff_bcs | 10 | 23 / 20 | 49 | +29 | 24 / 7 | 50 | +43 | 23 / 37 | 49 | +12 |
| ff_bcs | 27 | 23 / 20 | 55 | +35 | 24 / 7 | 56 | +49 | 23 / 37 | 55 | +18 |
| ff_bcs | 50 | 23 / 20 | 63 | +43 | 24 / 7 | 65 | +58 | 23 / 37 | 63 | +26 |
| ff_bcs | 85 | 23 / 20 | 78 | +58 | 24 / 7 | 80 | +73 | 23 / 37 | 78 | +41 |

## Q over temperature

Q of the held codes (negative: the tank oscillates there), and whether the row holds.

| corner | temperature (C) | trim 27 C: Q | f0 (MHz) | holds | trim -40 C: Q | f0 (MHz) | holds | trim 85 C: Q | f0 (MHz) | holds | Iref (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_typ | -40 | 63.26 | 2439.9 | no | 29.93 | 2441.6 | yes | -561.84 | 2438.7 | no | 20.095 |
| tt_typ | -35 | 58.66 | 2439.9 | no | 28.89 | 2441.6 | yes | -1416.97 | 2438.7 | no | 20.114 |
| tt_typ | -30 | 54.66 | 2439.9 | no | 27.91 | 2441.6 | yes | 1441.07 | 2438.7 | no | 20.132 |
| tt_typ | -25 | 51.16 | 2439.9 | no | 26.99 | 2441.6 | no | 559.06 | 2438.6 | no | 20.150 |
| tt_typ | -20 | 48.06 | 2439.9 | no | 26.13 | 2441.6 | no | 294.25 | 2438.6 | no | 20.167 |
| tt_typ | -15 | 45.30 | 2439.8 | no | 25.31 | 2441.5 | no | 210.98 | 2438.5 | no | 20.183 |
| tt_typ | -10 | 42.83 | 2439.8 | no | 24.54 | 2441.5 | no | 163.28 | 2438.4 | no | 20.200 |
| tt_typ | -5 | 40.61 | 2439.8 | no | 23.81 | 2441.5 | no | 133.10 | 2438.4 | no | 20.216 |
| tt_typ | 0 | 38.59 | 2439.8 | no | 23.12 | 2441.5 | no | 112.34 | 2438.3 | no | 20.231 |
| tt_typ | 5 | 36.76 | 2439.7 | no | 22.47 | 2441.4 | no | 97.04 | 2438.3 | no | 20.246 |
| tt_typ | 10 | 35.08 | 2439.7 | no | 21.85 | 2441.4 | no | 85.43 | 2438.2 | no | 20.261 |
| tt_typ | 15 | 33.55 | 2439.6 | no | 21.26 | 2441.4 | no | 76.23 | 2438.1 | no | 20.276 |
| tt_typ | 20 | 32.13 | 2439.6 | yes | 20.70 | 2441.3 | no | 68.82 | 2438.1 | no | 20.290 |
| tt_typ | 25 | 30.83 | 2439.5 | yes | 20.16 | 2441.3 | no | 62.68 | 2438.0 | no | 20.304 |
| tt_typ | 27 | 30.33 | 2439.5 | yes | 19.96 | 2441.3 | no | 60.52 | 2438.0 | no | 20.309 |
| tt_typ | 30 | 29.62 | 2439.5 | yes | 19.66 | 2441.3 | no | 57.54 | 2437.9 | no | 20.318 |
| tt_typ | 35 | 28.50 | 2439.4 | yes | 19.17 | 2441.2 | no | 53.17 | 2437.9 | no | 20.331 |
| tt_typ | 40 | 27.46 | 2439.4 | yes | 18.71 | 2441.2 | no | 49.40 | 2437.8 | no | 20.345 |
| tt_typ | 45 | 26.48 | 2439.3 | no | 18.27 | 2441.1 | no | 46.12 | 2437.7 | no | 20.358 |
| tt_typ | 50 | 25.57 | 2439.3 | no | 17.85 | 2441.1 | no | 43.24 | 2437.7 | no | 20.371 |
| tt_typ | 55 | 24.72 | 2439.2 | no | 17.45 | 2441.0 | no | 40.70 | 2437.6 | no | 20.384 |
| tt_typ | 60 | 23.92 | 2439.1 | no | 17.06 | 2441.0 | no | 38.43 | 2437.5 | no | 20.396 |
| tt_typ | 65 | 23.17 | 2439.1 | no | 16.69 | 2440.9 | no | 36.39 | 2437.4 | no | 20.409 |
| tt_typ | 70 | 22.46 | 2439.0 | no | 16.34 | 2440.8 | no | 34.56 | 2437.3 | no | 20.421 |
| tt_typ | 75 | 21.79 | 2438.9 | no | 16.00 | 2440.8 | no | 32.90 | 2437.2 | yes | 20.433 |
| tt_typ | 80 | 21.16 | 2438.8 | no | 15.67 | 2440.7 | no | 31.39 | 2437.2 | yes | 20.446 |
| tt_typ | 85 | 20.56 | 2438.8 | no | 15.36 | 2440.6 | no | 30.00 | 2437.1 | yes | 20.458 |
| ss_wcs | -40 | 61.16 | 2446.3 | no | 29.61 | 2448.0 | yes | -654.26 | 2445.0 | no | 17.396 |
| ss_wcs | -35 | 56.83 | 2446.3 | no | 28.60 | 2448.0 | yes | -2635.51 | 2445.0 | no | 17.418 |
| ss_wcs | -30 | 53.04 | 2446.3 | no | 27.64 | 2448.0 | yes | 1117.52 | 2444.9 | no | 17.439 |
| ss_wcs | -25 | 49.73 | 2446.3 | no | 26.74 | 2447.9 | no | 415.42 | 2444.9 | no | 17.459 |
| ss_wcs | -20 | 46.80 | 2446.2 | no | 25.90 | 2447.9 | no | 266.86 | 2444.8 | no | 17.480 |
| ss_wcs | -15 | 44.18 | 2446.2 | no | 25.10 | 2447.9 | no | 194.94 | 2444.8 | no | 17.500 |
| ss_wcs | -10 | 41.83 | 2446.2 | no | 24.35 | 2447.9 | no | 153.56 | 2444.7 | no | 17.519 |
| ss_wcs | -5 | 39.71 | 2446.1 | no | 23.64 | 2447.8 | no | 126.67 | 2444.6 | no | 17.538 |
| ss_wcs | 0 | 37.80 | 2446.1 | no | 22.97 | 2447.8 | no | 107.70 | 2444.6 | no | 17.557 |
| ss_wcs | 5 | 36.05 | 2446.0 | no | 22.33 | 2447.8 | no | 93.62 | 2444.5 | no | 17.576 |
| ss_wcs | 10 | 34.45 | 2445.9 | no | 21.73 | 2447.7 | no | 82.78 | 2444.4 | no | 17.594 |
| ss_wcs | 15 | 32.99 | 2445.9 | yes | 21.15 | 2447.7 | no | 74.16 | 2444.3 | no | 17.613 |
| ss_wcs | 20 | 31.64 | 2445.8 | yes | 20.61 | 2447.6 | no | 67.13 | 2444.3 | no | 17.631 |
| ss_wcs | 25 | 30.39 | 2445.8 | yes | 20.09 | 2447.6 | no | 61.34 | 2444.2 | no | 17.648 |
| ss_wcs | 27 | 29.92 | 2445.8 | yes | 19.89 | 2447.5 | no | 59.28 | 2444.2 | no | 17.655 |
| ss_wcs | 30 | 29.23 | 2445.7 | yes | 19.59 | 2447.5 | no | 56.44 | 2444.1 | no | 17.666 |
| ss_wcs | 35 | 28.16 | 2445.6 | yes | 19.12 | 2447.4 | no | 52.27 | 2444.0 | no | 17.683 |
| ss_wcs | 40 | 27.16 | 2445.6 | yes | 18.67 | 2447.4 | no | 48.66 | 2443.9 | no | 17.701 |
| ss_wcs | 45 | 26.22 | 2445.5 | no | 18.24 | 2447.3 | no | 45.52 | 2443.8 | no | 17.718 |
| ss_wcs | 50 | 25.35 | 2445.4 | no | 17.83 | 2447.2 | no | 42.75 | 2443.8 | no | 17.735 |
| ss_wcs | 55 | 24.53 | 2445.3 | no | 17.44 | 2447.2 | no | 40.29 | 2443.7 | no | 17.752 |
| ss_wcs | 60 | 23.76 | 2445.2 | no | 17.06 | 2447.1 | no | 38.10 | 2443.6 | no | 17.768 |
| ss_wcs | 65 | 23.03 | 2445.1 | no | 16.70 | 2447.0 | no | 36.13 | 2443.5 | no | 17.785 |
| ss_wcs | 70 | 22.35 | 2445.1 | no | 16.35 | 2446.9 | no | 34.35 | 2443.4 | no | 17.802 |
| ss_wcs | 75 | 21.70 | 2444.9 | no | 16.02 | 2446.8 | no | 32.74 | 2443.2 | yes | 17.818 |
| ss_wcs | 80 | 21.09 | 2444.8 | no | 15.70 | 2446.7 | no | 31.27 | 2443.1 | yes | 17.834 |
| ss_wcs | 85 | 20.51 | 2444.8 | no | 15.39 | 2446.6 | no | 29.93 | 2443.0 | yes | 17.851 |
| ff_bcs | -40 | 62.88 | 2446.1 | no | 29.26 | 2437.5 | yes | -326.40 | 2444.7 | no | 23.308 |
| ff_bcs | -35 | 58.23 | 2446.1 | no | 28.23 | 2437.5 | yes | -599.53 | 2444.8 | no | 23.323 |
| ff_bcs | -30 | 54.19 | 2446.1 | no | 27.28 | 2437.6 | yes | -2182.83 | 2444.9 | no | 23.337 |
| ff_bcs | -25 | 50.65 | 2446.1 | no | 26.38 | 2437.6 | no | 998.50 | 2444.8 | no | 23.350 |
| ff_bcs | -20 | 47.54 | 2446.1 | no | 25.53 | 2437.6 | no | 399.84 | 2444.7 | no | 23.363 |
| ff_bcs | -15 | 44.76 | 2446.0 | no | 24.73 | 2437.6 | no | 257.45 | 2444.6 | no | 23.375 |
| ff_bcs | -10 | 42.29 | 2446.0 | no | 23.98 | 2437.5 | no | 188.81 | 2444.5 | no | 23.387 |
| ff_bcs | -5 | 40.06 | 2446.0 | no | 23.27 | 2437.5 | no | 148.79 | 2444.5 | no | 23.398 |
| ff_bcs | 0 | 38.04 | 2446.0 | no | 22.60 | 2437.5 | no | 122.69 | 2444.4 | no | 23.409 |
| ff_bcs | 5 | 36.21 | 2445.9 | no | 21.96 | 2437.5 | no | 104.30 | 2444.4 | no | 23.419 |
| ff_bcs | 10 | 34.54 | 2445.9 | no | 21.35 | 2437.5 | no | 90.64 | 2444.3 | no | 23.429 |
| ff_bcs | 15 | 33.01 | 2445.9 | no | 20.78 | 2437.5 | no | 80.10 | 2444.3 | no | 23.438 |
| ff_bcs | 20 | 31.60 | 2445.9 | yes | 20.23 | 2437.5 | no | 71.73 | 2444.3 | no | 23.448 |
| ff_bcs | 25 | 30.31 | 2445.8 | yes | 19.71 | 2437.4 | no | 64.90 | 2444.2 | no | 23.456 |
| ff_bcs | 27 | 29.82 | 2445.8 | yes | 19.51 | 2437.4 | no | 62.53 | 2444.2 | no | 23.460 |
| ff_bcs | 30 | 29.11 | 2445.8 | yes | 19.22 | 2437.4 | no | 59.26 | 2444.2 | no | 23.465 |
| ff_bcs | 35 | 28.00 | 2445.8 | yes | 18.74 | 2437.4 | no | 54.51 | 2444.1 | no | 23.473 |
| ff_bcs | 40 | 26.96 | 2445.7 | no | 18.29 | 2437.3 | no | 50.45 | 2444.1 | no | 23.481 |
| ff_bcs | 45 | 26.00 | 2445.7 | no | 17.86 | 2437.3 | no | 46.94 | 2444.0 | no | 23.489 |
| ff_bcs | 50 | 25.10 | 2445.6 | no | 17.45 | 2437.3 | no | 43.88 | 2443.9 | no | 23.497 |
| ff_bcs | 55 | 24.26 | 2445.6 | no | 17.06 | 2437.2 | no | 41.19 | 2443.9 | no | 23.504 |
| ff_bcs | 60 | 23.47 | 2445.5 | no | 16.68 | 2437.2 | no | 38.80 | 2443.8 | no | 23.512 |
| ff_bcs | 65 | 22.73 | 2445.5 | no | 16.32 | 2437.2 | no | 36.67 | 2443.8 | no | 23.519 |
| ff_bcs | 70 | 22.03 | 2445.4 | no | 15.98 | 2437.1 | no | 34.76 | 2443.7 | no | 23.526 |
| ff_bcs | 75 | 21.37 | 2445.4 | no | 15.64 | 2437.1 | no | 33.03 | 2443.6 | no | 23.532 |
| ff_bcs | 80 | 20.75 | 2445.3 | no | 15.33 | 2437.0 | no | 31.47 | 2443.6 | yes | 23.539 |
| ff_bcs | 85 | 20.16 | 2445.2 | no | 15.02 | 2437.0 | no | 30.04 | 2443.5 | yes | 23.546 |
