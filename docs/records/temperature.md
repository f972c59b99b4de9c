# Q and the onset code over temperature, the codes held

Written by `benches/records/gather.py` from the runs of `make record-temperature`; do not edit by hand.

At each process the whole filter is trimmed to Q = 30 by the benches' trim (benches/trim.ctl) at 27, -40 and 85 C, and each trim's codes are held while the temperature moves from -40 to 85 C in 5 C steps, with 27 C added (benches/records/temperature.sp). At each hold temperature the record reads the held codes as one trial of the trim (benches/trial.ctl, which the trim itself includes: f0 at the peak, Q as f0 over the half-power width, and the tank stable where the output's phase falls through f0) and Iref. At -40, -15, 10, 27, 50 and 85 C it also finds the onset code at the held bank code: the lowest Q code whose tank oscillates (phase rising through f0), by bisection between the held code and the ends of the Q code's range in at most 8 trials (benches/records/onset.ctl); a trial without half-power points would count as oscillating. The margin is the onset code less the held code. A row holds where Q is within 27 to 33 on a stable tank.

The corners pair process and passives as the sign-off does: tt with typical passives (tt_typ), ss with wcs (ss_wcs), ff with bcs (ff_bcs), at 1.2 V. Their header sets 27 C and the deck moves the temperature itself with `option temp` before each trim and each hold. The record fails unless Iref at option temp 27 C equals Iref at the header's 27 C (within 1e-4) and moves between -40 and 85 C, and unless the held Q at a trim's own temperature equals the trim's. The cross-check below holds the trims that option temp makes at -40, 27 and 85 C to those of the onset run, whose header sets the sign-off corner's temperature; a difference fails the record.

The onset table below comes from a second run at the four sign-off corners with their own temperatures (benches/records/onset.sp): the trim to Q = 30 and to Q = 80, Q at the reset code qc = 0 at the Q = 30 bank code, the onset code above each trimmed code at its bank code, and the same trims run from the reset code in two passes as the datasheet's procedure for silicon.

Failures met: the first deck echoed each held row after the onset search, whose trials had overwritten the held trial's results (at tt the codes trimmed at 27 C read Q -2235 at 27 C). Fix: the held trial's results are kept before the search, and the record fails unless the held Q at a trim's own temperature equals the trim's. The rows first went to the deck's log, where ngspice's notes on stderr broke some of them. Fix: they are echoed into temperature_rows.txt and onset_rows.txt.

Commands: `signoff sim docs/records/records.toml temperature --corner tt_typ,ss_wcs,ff_bcs -j 2 --out build/records/temperature` and `signoff sim docs/records/records.toml onset --corner tt,ss_cold,ss_hot,ff_cold -j 2 --out build/records/onset`. docs/records/records.toml includes signoff/qbpf.toml, so the cells and extraction are the sign-off's. Transistors: the whole filter's AC, as the trim measures it. The netlist: extracted layout (capacitance only) of cap_bank, neg_gm, tail_dac; schematic of gm_in, buffer, bias, with the top level's marked wire loads.

Minutes a corner, as the records timed themselves: temperature tt_typ 4.2, ss_wcs 4.4, ff_bcs 4.0; onset tt 1.4, ss_cold 1.6, ss_hot 1.3, ff_cold 2.1.

![Q and the onset margin against temperature, codes held](../plots/temperature.png)

*Q and the onset margin against temperature, codes held: the commands above. Transistors: the whole filter's AC, as the trim measures it.*

## Failures

None: every corner ran and wrote its tables.

## Re-trim rule

Re-trim after a temperature step of more than 7 C: every step up to 7 C kept Q within 27 to 33 on a stable tank at every process and trim temperature, and the first step that did not was 12 C (ss_wcs trimmed at 27 C, cooling). Linear in Q between the hold temperatures either side, Q leaves 27 to 33 first after a step of 9.2 C (ff_bcs trimmed at 27 C, heating).

| corner | trimmed at | fc / qc | Q at trim | step | held up to | first step that failed | Q leaves 27 to 33, interpolated |
|---|---|---|---|---|---|---|---|
| tt_typ | 27 C | 14 / 23 | 29.88 | cooling | 12 C | 17 C | 12.1 C |
| tt_typ | 27 C | 14 / 23 | 29.88 | heating | 13 C | 18 C | 13.4 C |
| tt_typ | -40 C | 14 / 8 | 30.17 | heating | 15 C | 20 C | 16.0 C |
| tt_typ | 85 C | 14 / 42 | 29.81 | cooling | 10 C | 15 C | 11.0 C |
| ss_wcs | 27 C | 6 / 25 | 30.36 | cooling | 7 C | 12 C | 10.1 C |
| ss_wcs | 27 C | 6 / 25 | 30.36 | heating | 13 C | 18 C | 15.7 C |
| ss_wcs | -40 C | 7 / 8 | 29.94 | heating | 10 C | 15 C | 14.9 C |
| ss_wcs | 85 C | 6 / 45 | 29.85 | cooling | 10 C | 15 C | 11.1 C |
| ff_bcs | 27 C | 24 / 20 | 28.97 | cooling | 12 C | 17 C | 15.5 C |
| ff_bcs | 27 C | 24 / 20 | 28.97 | heating | 8 C | 13 C | 9.2 C |
| ff_bcs | -40 C | 24 / 7 | 29.48 | heating | 10 C | 15 C | 12.6 C |
| ff_bcs | 85 C | 23 / 36 | 29.68 | cooling | 10 C | 15 C | 11.2 C |

## Onset code at the sign-off corners

Trimmed at each corner's own temperature, 1.2 V. The margin is the onset code less the trimmed Q code: that many codes up, the tank oscillates.

| corner | Q at qc 0 (Q = 30 fc) | Q = 30: fc / qc | Q | onset code | margin (codes) | Q = 80: fc / qc | Q | onset code | margin (codes) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 15.94 | 14 / 23 | 29.88 | 64 | 41 | 14 / 47 | 78.85 | 64 | 17 |
| ss_cold | 21.80 | 7 / 8 | 29.94 | 44 | 36 | 7 / 29 | 81.52 | 44 | 15 |
| ss_hot | 13.13 | 6 / 45 | 29.85 | 99 | 54 | 6 / 77 | 78.81 | 99 | 22 |
| ff_cold | 21.33 | 24 / 7 | 29.48 | 35 | 28 | 24 / 24 | 82.31 | 35 | 11 |

## Trim from the reset code

The same trims as the datasheet's procedure for silicon runs them: trim.ctl with trim_from_code set, its first bank search at the reset code qc = 0, then once more with the first bank search at the Q code that the first pass found. Beside them, the benches' search, whose first bank search runs at qc = 32. In AC an oscillating trial leaves no ring, so the wait after one is not part of this run.

| corner | target Q | bench search: fc / qc | Q | first pass from qc 0: fc / qc | Q | second pass: fc / qc | Q | second pass on the bench's codes |
|---|---|---|---|---|---|---|---|---|
| tt | 30 | 14 / 23 | 29.88 | 14 / 23 | 29.88 | 14 / 23 | 29.88 | yes |
| tt | 80 | 14 / 47 | 78.85 | 14 / 47 | 78.85 | 14 / 47 | 78.85 | yes |
| ss_cold | 30 | 7 / 8 | 29.94 | 7 / 8 | 29.94 | 7 / 8 | 29.94 | yes |
| ss_cold | 80 | 7 / 29 | 81.52 | 7 / 29 | 81.52 | 7 / 29 | 81.52 | yes |
| ss_hot | 30 | 6 / 45 | 29.85 | 6 / 46 | 30.48 | 6 / 45 | 29.85 | yes |
| ss_hot | 80 | 6 / 77 | 78.81 | 6 / 78 | 82.84 | 6 / 77 | 78.81 | yes |
| ff_cold | 30 | 24 / 7 | 29.48 | 24 / 7 | 29.48 | 24 / 7 | 29.48 | yes |
| ff_cold | 80 | 24 / 24 | 82.31 | 24 / 24 | 82.31 | 24 / 24 | 82.31 | yes |

## Cross-check of the temperature

The Q = 30 trim at each sign-off corner's temperature: option temp in the temperature run against the corner's header in the onset run.

| sign-off corner | temperature run | fc / qc, option temp | fc / qc, header | Q, option temp | Q, header | onset, option temp | onset, header | agree |
|---|---|---|---|---|---|---|---|---|
| tt | tt_typ at 27 C | 14 / 23 | 14 / 23 | 29.8770 | 29.8770 | 64 | 64 | yes |
| ss_cold | ss_wcs at -40 C | 7 / 8 | 7 / 8 | 29.9380 | 29.9380 | 44 | 44 | yes |
| ss_hot | ss_wcs at 85 C | 6 / 45 | 6 / 45 | 29.8487 | 29.8487 | 99 | 99 | yes |
| ff_cold | ff_bcs at -40 C | 24 / 7 | 24 / 7 | 29.4786 | 29.4786 | 35 | 35 | yes |

## Onset code over temperature

The onset code at each trim's held bank code and the held code's margin below it.

| corner | temperature (C) | trim 27 C: fc / qc | onset | margin | trim -40 C: fc / qc | onset | margin | trim 85 C: fc / qc | onset | margin |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_typ | -40 | 14 / 23 | 41 | +18 | 14 / 8 | 41 | +33 | 14 / 42 | 41 | -1 |
| tt_typ | -15 | 14 / 23 | 48 | +25 | 14 / 8 | 48 | +40 | 14 / 42 | 48 | +6 |
| tt_typ | 10 | 14 / 23 | 57 | +34 | 14 / 8 | 57 | +49 | 14 / 42 | 57 | +15 |
| tt_typ | 27 | 14 / 23 | 64 | +41 | 14 / 8 | 64 | +56 | 14 / 42 | 64 | +22 |
| tt_typ | 50 | 14 / 23 | 73 | +50 | 14 / 8 | 73 | +65 | 14 / 42 | 73 | +31 |
| tt_typ | 85 | 14 / 23 | 90 | +67 | 14 / 8 | 90 | +82 | 14 / 42 | 90 | +48 |
| ss_wcs | -40 | 6 / 25 | 44 | +19 | 7 / 8 | 44 | +36 | 6 / 45 | 44 | -1 |
| ss_wcs | -15 | 6 / 25 | 52 | +27 | 7 / 8 | 52 | +44 | 6 / 45 | 52 | +7 |
| ss_wcs | 10 | 6 / 25 | 62 | +37 | 7 / 8 | 62 | +54 | 6 / 45 | 62 | +17 |
| ss_wcs | 27 | 6 / 25 | 69 | +44 | 7 / 8 | 69 | +61 | 6 / 45 | 69 | +24 |
| ss_wcs | 50 | 6 / 25 | 80 | +55 | 7 / 8 | 80 | +72 | 6 / 45 | 80 | +35 |
| ss_wcs | 85 | 6 / 25 | 99 | +74 | 7 / 8 | 99 | +91 | 6 / 45 | 99 | +54 |
| ff_bcs | -40 | 24 / 20 | 35 | +15 | 24 / 7 | 35 | +28 | 23 / 36 | 34 | -2 |
| ff_bcs | -15 | 24 / 20 | 42 | +22 | 24 / 7 | 42 | +35 | 23 / 36 | 41 | +5 |
| ff_bcs | 10 | 24 / 20 | 50 | +30 | 24 / 7 | 50 | +43 | 23 / 36 | 48 | +12 |
| ff_bcs | 27 | 24 / 20 | 56 | +36 | 24 / 7 | 56 | +49 | 23 / 36 | 54 | +18 |
| ff_bcs | 50 | 24 / 20 | 64 | +44 | 24 / 7 | 64 | +57 | 23 / 36 | 62 | +26 |
| ff_bcs | 85 | 24 / 20 | 79 | +59 | 24 / 7 | 79 | +72 | 23 / 36 | 77 | +41 |

## Q over temperature

Q of the held codes (negative: the tank oscillates there), and whether the row holds.

| corner | temperature (C) | trim 27 C: Q | f0 (MHz) | holds | trim -40 C: Q | f0 (MHz) | holds | trim 85 C: Q | f0 (MHz) | holds | Iref (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_typ | -40 | 61.09 | 2441.9 | no | 30.17 | 2443.4 | yes | -582.87 | 2440.3 | no | 20.095 |
| tt_typ | -35 | 56.81 | 2441.9 | no | 29.11 | 2443.4 | yes | -1948.05 | 2440.2 | no | 20.114 |
| tt_typ | -30 | 53.07 | 2441.8 | no | 28.11 | 2443.4 | yes | 1057.61 | 2440.2 | no | 20.132 |
| tt_typ | -25 | 49.78 | 2441.8 | no | 27.18 | 2443.4 | yes | 421.42 | 2440.3 | no | 20.150 |
| tt_typ | -20 | 46.85 | 2441.8 | no | 26.30 | 2443.4 | no | 270.39 | 2440.3 | no | 20.167 |
| tt_typ | -15 | 44.24 | 2441.8 | no | 25.47 | 2443.4 | no | 197.33 | 2440.3 | no | 20.183 |
| tt_typ | -10 | 41.89 | 2441.8 | no | 24.68 | 2443.4 | no | 154.27 | 2440.2 | no | 20.200 |
| tt_typ | -5 | 39.76 | 2441.7 | no | 23.94 | 2443.4 | no | 127.42 | 2440.2 | no | 20.216 |
| tt_typ | 0 | 37.83 | 2441.7 | no | 23.24 | 2443.3 | no | 108.44 | 2440.1 | no | 20.231 |
| tt_typ | 5 | 36.07 | 2441.7 | no | 22.58 | 2443.3 | no | 94.27 | 2440.1 | no | 20.246 |
| tt_typ | 10 | 34.46 | 2441.6 | no | 21.95 | 2443.3 | no | 83.30 | 2440.1 | no | 20.261 |
| tt_typ | 15 | 32.98 | 2441.6 | yes | 21.36 | 2443.2 | no | 74.60 | 2440.0 | no | 20.276 |
| tt_typ | 20 | 31.62 | 2441.5 | yes | 20.79 | 2443.2 | no | 67.50 | 2439.9 | no | 20.290 |
| tt_typ | 25 | 30.36 | 2441.5 | yes | 20.25 | 2443.2 | no | 61.63 | 2439.9 | no | 20.304 |
| tt_typ | 27 | 29.88 | 2441.4 | yes | 20.04 | 2443.2 | no | 59.54 | 2439.9 | no | 20.309 |
| tt_typ | 30 | 29.19 | 2441.4 | yes | 19.74 | 2443.1 | no | 56.67 | 2439.8 | no | 20.318 |
| tt_typ | 35 | 28.10 | 2441.4 | yes | 19.25 | 2443.1 | no | 52.44 | 2439.8 | no | 20.331 |
| tt_typ | 40 | 27.08 | 2441.3 | yes | 18.78 | 2443.1 | no | 48.78 | 2439.7 | no | 20.345 |
| tt_typ | 45 | 26.14 | 2441.3 | no | 18.34 | 2443.0 | no | 45.59 | 2439.6 | no | 20.358 |
| tt_typ | 50 | 25.25 | 2441.2 | no | 17.91 | 2443.0 | no | 42.79 | 2439.6 | no | 20.371 |
| tt_typ | 55 | 24.42 | 2441.1 | no | 17.51 | 2442.9 | no | 40.30 | 2439.5 | no | 20.384 |
| tt_typ | 60 | 23.64 | 2441.1 | no | 17.12 | 2442.8 | no | 38.08 | 2439.4 | no | 20.396 |
| tt_typ | 65 | 22.90 | 2441.0 | no | 16.74 | 2442.8 | no | 36.09 | 2439.3 | no | 20.409 |
| tt_typ | 70 | 22.21 | 2440.9 | no | 16.39 | 2442.7 | no | 34.29 | 2439.3 | no | 20.421 |
| tt_typ | 75 | 21.56 | 2440.9 | no | 16.04 | 2442.7 | no | 32.66 | 2439.2 | yes | 20.433 |
| tt_typ | 80 | 20.94 | 2440.8 | no | 15.71 | 2442.6 | no | 31.17 | 2439.1 | yes | 20.446 |
| tt_typ | 85 | 20.35 | 2440.7 | no | 15.40 | 2442.5 | no | 29.81 | 2439.0 | yes | 20.458 |
| ss_wcs | -40 | 63.02 | 2448.2 | no | 29.94 | 2438.2 | yes | -634.56 | 2447.1 | no | 17.396 |
| ss_wcs | -35 | 58.43 | 2448.2 | no | 28.89 | 2438.2 | yes | -1788.83 | 2447.2 | no | 17.418 |
| ss_wcs | -30 | 54.45 | 2448.2 | no | 27.91 | 2438.2 | yes | 707.94 | 2447.0 | no | 17.439 |
| ss_wcs | -25 | 50.96 | 2448.1 | no | 26.99 | 2438.2 | no | 378.71 | 2446.8 | no | 17.459 |
| ss_wcs | -20 | 47.88 | 2448.1 | no | 26.12 | 2438.1 | no | 251.71 | 2446.8 | no | 17.480 |
| ss_wcs | -15 | 45.15 | 2448.1 | no | 25.31 | 2438.1 | no | 187.65 | 2446.7 | no | 17.500 |
| ss_wcs | -10 | 42.70 | 2448.0 | no | 24.54 | 2438.1 | no | 149.36 | 2446.6 | no | 17.519 |
| ss_wcs | -5 | 40.50 | 2448.0 | no | 23.81 | 2438.1 | no | 123.83 | 2446.6 | no | 17.538 |
| ss_wcs | 0 | 38.51 | 2447.9 | no | 23.12 | 2438.0 | no | 105.70 | 2446.5 | no | 17.557 |
| ss_wcs | 5 | 36.70 | 2447.9 | no | 22.47 | 2438.0 | no | 92.19 | 2446.4 | no | 17.576 |
| ss_wcs | 10 | 35.04 | 2447.8 | no | 21.86 | 2437.9 | no | 81.68 | 2446.3 | no | 17.594 |
| ss_wcs | 15 | 33.53 | 2447.8 | no | 21.27 | 2437.9 | no | 73.31 | 2446.3 | no | 17.613 |
| ss_wcs | 20 | 32.13 | 2447.7 | yes | 20.71 | 2437.8 | no | 66.49 | 2446.2 | no | 17.631 |
| ss_wcs | 25 | 30.85 | 2447.7 | yes | 20.19 | 2437.8 | no | 60.81 | 2446.1 | no | 17.648 |
| ss_wcs | 27 | 30.36 | 2447.6 | yes | 19.98 | 2437.8 | no | 58.80 | 2446.1 | no | 17.655 |
| ss_wcs | 30 | 29.66 | 2447.6 | yes | 19.68 | 2437.7 | no | 56.02 | 2446.1 | no | 17.666 |
| ss_wcs | 35 | 28.55 | 2447.5 | yes | 19.20 | 2437.7 | no | 51.91 | 2446.0 | no | 17.683 |
| ss_wcs | 40 | 27.52 | 2447.5 | yes | 18.74 | 2437.6 | no | 48.37 | 2445.9 | no | 17.701 |
| ss_wcs | 45 | 26.56 | 2447.4 | no | 18.31 | 2437.6 | no | 45.26 | 2445.8 | no | 17.718 |
| ss_wcs | 50 | 25.66 | 2447.3 | no | 17.89 | 2437.5 | no | 42.54 | 2445.7 | no | 17.735 |
| ss_wcs | 55 | 24.82 | 2447.2 | no | 17.49 | 2437.4 | no | 40.11 | 2445.6 | no | 17.752 |
| ss_wcs | 60 | 24.03 | 2447.2 | no | 17.11 | 2437.3 | no | 37.95 | 2445.5 | no | 17.768 |
| ss_wcs | 65 | 23.29 | 2447.1 | no | 16.74 | 2437.3 | no | 36.00 | 2445.4 | no | 17.785 |
| ss_wcs | 70 | 22.58 | 2447.0 | no | 16.39 | 2437.2 | no | 34.24 | 2445.3 | no | 17.802 |
| ss_wcs | 75 | 21.92 | 2446.9 | no | 16.05 | 2437.1 | no | 32.64 | 2445.2 | yes | 17.818 |
| ss_wcs | 80 | 21.30 | 2446.8 | no | 15.73 | 2437.0 | no | 31.18 | 2445.1 | yes | 17.834 |
| ss_wcs | 85 | 20.71 | 2446.7 | no | 15.42 | 2436.9 | no | 29.85 | 2445.0 | yes | 17.851 |
| ff_bcs | -40 | 59.42 | 2438.1 | no | 29.48 | 2439.7 | yes | -390.96 | 2447.2 | no | 23.308 |
| ff_bcs | -35 | 55.24 | 2438.1 | no | 28.44 | 2439.7 | yes | -913.69 | 2447.3 | no | 23.323 |
| ff_bcs | -30 | 51.58 | 2438.1 | no | 27.47 | 2439.7 | yes | 2308.25 | 2447.4 | no | 23.337 |
| ff_bcs | -25 | 48.36 | 2438.1 | no | 26.55 | 2439.7 | no | 626.23 | 2447.2 | no | 23.350 |
| ff_bcs | -20 | 45.50 | 2438.1 | no | 25.69 | 2439.7 | no | 333.74 | 2447.1 | no | 23.363 |
| ff_bcs | -15 | 42.95 | 2438.1 | no | 24.88 | 2439.7 | no | 227.77 | 2447.0 | no | 23.375 |
| ff_bcs | -10 | 40.66 | 2438.1 | no | 24.12 | 2439.7 | no | 172.53 | 2447.0 | no | 23.387 |
| ff_bcs | -5 | 38.59 | 2438.1 | no | 23.40 | 2439.7 | no | 138.64 | 2446.9 | no | 23.398 |
| ff_bcs | 0 | 36.71 | 2438.0 | no | 22.71 | 2439.7 | no | 115.77 | 2446.9 | no | 23.409 |
| ff_bcs | 5 | 34.99 | 2438.0 | no | 22.07 | 2439.7 | no | 99.30 | 2446.9 | no | 23.419 |
| ff_bcs | 10 | 33.43 | 2438.0 | no | 21.45 | 2439.7 | no | 86.89 | 2446.8 | no | 23.429 |
| ff_bcs | 15 | 31.98 | 2438.0 | yes | 20.87 | 2439.6 | no | 77.20 | 2446.8 | no | 23.438 |
| ff_bcs | 20 | 30.66 | 2437.9 | yes | 20.32 | 2439.6 | no | 69.42 | 2446.7 | no | 23.448 |
| ff_bcs | 25 | 29.43 | 2437.9 | yes | 19.79 | 2439.6 | no | 63.04 | 2446.7 | no | 23.456 |
| ff_bcs | 27 | 28.97 | 2437.9 | yes | 19.59 | 2439.6 | no | 60.81 | 2446.7 | no | 23.460 |
| ff_bcs | 30 | 28.30 | 2437.9 | yes | 19.29 | 2439.6 | no | 57.72 | 2446.6 | no | 23.465 |
| ff_bcs | 35 | 27.24 | 2437.8 | yes | 18.82 | 2439.5 | no | 53.22 | 2446.6 | no | 23.473 |
| ff_bcs | 40 | 26.26 | 2437.8 | no | 18.36 | 2439.5 | no | 49.36 | 2446.5 | no | 23.481 |
| ff_bcs | 45 | 25.34 | 2437.8 | no | 17.93 | 2439.5 | no | 46.00 | 2446.5 | no | 23.489 |
| ff_bcs | 50 | 24.48 | 2437.7 | no | 17.51 | 2439.4 | no | 43.07 | 2446.4 | no | 23.497 |
| ff_bcs | 55 | 23.68 | 2437.7 | no | 17.11 | 2439.4 | no | 40.48 | 2446.4 | no | 23.504 |
| ff_bcs | 60 | 22.92 | 2437.6 | no | 16.73 | 2439.4 | no | 38.18 | 2446.3 | no | 23.512 |
| ff_bcs | 65 | 22.21 | 2437.6 | no | 16.37 | 2439.3 | no | 36.12 | 2446.3 | no | 23.519 |
| ff_bcs | 70 | 21.54 | 2437.5 | no | 16.02 | 2439.3 | no | 34.27 | 2446.2 | no | 23.526 |
| ff_bcs | 75 | 20.91 | 2437.5 | no | 15.69 | 2439.2 | no | 32.59 | 2446.1 | yes | 23.532 |
| ff_bcs | 80 | 20.31 | 2437.4 | no | 15.37 | 2439.2 | no | 31.07 | 2446.1 | yes | 23.539 |
| ff_bcs | 85 | 19.75 | 2437.4 | no | 15.06 | 2439.1 | no | 29.68 | 2446.0 | yes | 23.546 |
