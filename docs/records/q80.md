# Q at the Q = 80 codes

Written by `benches/records/gather.py` from the runs of `make records`; do not edit by hand.

At each corner the whole filter is trimmed to Q = 80 as the q80 bench trims it (benches/records/q80_filter.sp), each block simulated alone at those codes as the model bench does, and both read by qbpf.peak on the block decks' grid. Around the Q code the model's Q comes from the pair block at each code within 8 (pair_codes.sp), the transistors' from the whole filter at the code and one either side (codes_filter.sp). The trim's own Q (its 41-point fine sweep at vnom, the q80 bench's figure) stands beside them.

Command: `signoff sim docs/records/records.toml q80_model --corner tt,ss_cold,ss_hot,ff_cold -j 4 --out build/records/q80_model`. docs/records/records.toml includes signoff/qbpf.toml, so the corners, cells and extraction are the sign-off's, at 1.2 V. Model: each block alone (benches/blocks/), summed by model/qbpf.py; transistors: the whole filter. The netlist: extracted layout (capacitance only) of cap_bank, neg_gm, tail_dac; schematic of gm_in, buffer, bias, with the top level's marked wire loads.

Minutes a corner, as the record timed itself: tt 0.7, ss_cold 0.6, ss_hot 0.6, ff_cold 0.8.

![Q against the Q code around the Q = 80 code, bank code at its Q = 80 trim](../plots/q80.png)

*Q against the Q code around the Q = 80 code, bank code at its Q = 80 trim: the command above. Model: each block alone (benches/blocks/), summed by model/qbpf.py; transistors: the whole filter.*

## Failures

None: every corner ran and wrote its tables.

## Summary

| corner | trim fc / qc | Q model | Q transistors | Q error (%) | Q, trim's own | f0 model (MHz) | f0 transistors (MHz) | gain model (dB) | gain transistors (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 14 / 48 | 80.06 | 80.31 | -0.31 | 80.28 | 2437.5 | 2437.6 | 24.61 | 24.62 |
| ss_cold | 6 / 29 | 78.34 | 78.50 | -0.20 | 78.50 | 2446.0 | 2446.0 | 23.77 | 23.78 |
| ss_hot | 6 / 79 | 81.56 | 81.85 | -0.36 | 81.78 | 2440.8 | 2440.9 | 23.28 | 23.31 |
| ff_cold | 23 / 23 | 80.55 | 80.74 | -0.24 | 80.74 | 2445.7 | 2445.8 | 26.10 | 26.11 |

## Around the code

Q of the model and of the transistors at the codes around each corner's Q = 80 code.

| corner | qc | Q model | Q transistors | error (%) |
|---|---|---|---|---|
| tt | 40 | 52.53 |  |  |
| tt | 41 | 54.92 |  |  |
| tt | 42 | 57.53 |  |  |
| tt | 43 | 60.40 |  |  |
| tt | 44 | 63.54 |  |  |
| tt | 45 | 67.02 |  |  |
| tt | 46 | 70.88 |  |  |
| tt | 47 | 75.20 | 75.42 | -0.29 |
| tt | 48 | 80.06 | 80.31 | -0.31 |
| tt | 49 | 85.57 | 85.85 | -0.33 |
| tt | 50 | 91.86 |  |  |
| tt | 51 | 99.13 |  |  |
| tt | 52 | 107.60 |  |  |
| tt | 53 | 117.63 |  |  |
| tt | 54 | 129.66 |  |  |
| tt | 55 | 144.37 |  |  |
| tt | 56 | 162.78 |  |  |
| ss_cold | 21 | 49.76 |  |  |
| ss_cold | 22 | 52.21 |  |  |
| ss_cold | 23 | 54.89 |  |  |
| ss_cold | 24 | 57.83 |  |  |
| ss_cold | 25 | 61.07 |  |  |
| ss_cold | 26 | 64.68 |  |  |
| ss_cold | 27 | 68.70 |  |  |
| ss_cold | 28 | 73.22 | 73.36 | -0.19 |
| ss_cold | 29 | 78.34 | 78.50 | -0.20 |
| ss_cold | 30 | 84.19 | 84.38 | -0.22 |
| ss_cold | 31 | 90.94 |  |  |
| ss_cold | 32 | 98.81 |  |  |
| ss_cold | 33 | 108.10 |  |  |
| ss_cold | 34 | 119.26 |  |  |
| ss_cold | 35 | 132.89 |  |  |
| ss_cold | 36 | 149.92 |  |  |
| ss_cold | 37 | 171.82 |  |  |
| ss_hot | 71 | 58.19 |  |  |
| ss_hot | 72 | 60.38 |  |  |
| ss_hot | 73 | 62.73 |  |  |
| ss_hot | 74 | 65.26 |  |  |
| ss_hot | 75 | 67.99 |  |  |
| ss_hot | 76 | 70.96 |  |  |
| ss_hot | 77 | 74.18 |  |  |
| ss_hot | 78 | 77.70 | 77.96 | -0.34 |
| ss_hot | 79 | 81.56 | 81.85 | -0.36 |
| ss_hot | 80 | 85.80 | 86.13 | -0.38 |
| ss_hot | 81 | 90.50 |  |  |
| ss_hot | 82 | 95.72 |  |  |
| ss_hot | 83 | 101.56 |  |  |
| ss_hot | 84 | 108.14 |  |  |
| ss_hot | 85 | 115.61 |  |  |
| ss_hot | 86 | 124.15 |  |  |
| ss_hot | 87 | 134.03 |  |  |
| ff_cold | 15 | 45.41 |  |  |
| ff_cold | 16 | 48.13 |  |  |
| ff_cold | 17 | 51.17 |  |  |
| ff_cold | 18 | 54.57 |  |  |
| ff_cold | 19 | 58.40 |  |  |
| ff_cold | 20 | 62.78 |  |  |
| ff_cold | 21 | 67.81 |  |  |
| ff_cold | 22 | 73.66 | 73.82 | -0.21 |
| ff_cold | 23 | 80.55 | 80.74 | -0.24 |
| ff_cold | 24 | 88.80 | 89.04 | -0.27 |
| ff_cold | 25 | 98.83 |  |  |
| ff_cold | 26 | 111.33 |  |  |
| ff_cold | 27 | 127.30 |  |  |
| ff_cold | 28 | 148.47 |  |  |
| ff_cold | 29 | 177.83 |  |  |
| ff_cold | 30 | 221.30 |  |  |
| ff_cold | 31 | 292.25 |  |  |
