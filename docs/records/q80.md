# Q at the Q = 80 codes

Written by `benches/records/gather.py` from the runs of `make records`; do not edit by hand.

At each corner the whole filter is trimmed to Q = 80 as the q80 bench trims it (benches/records/q80_filter.sp), each block simulated alone at those codes as the model bench does, and both read by qbpf.peak on the block decks' grid. Around the Q code the model's Q comes from the pair block at each code within 8 (pair_codes.sp), the transistors' from the whole filter at the code and one either side (codes_filter.sp). The trim's own Q (its 41-point fine sweep at vnom, the q80 bench's figure) stands beside them.

Command: `signoff sim docs/records/records.toml q80_model --corner tt,ss_cold,ss_hot,ff_cold -j 4 --out build/records/q80_model`. docs/records/records.toml includes signoff/qbpf.toml, so the corners, cells and extraction are the sign-off's, at 1.2 V. Model: each block alone (benches/blocks/), summed by model/qbpf.py; transistors: the whole filter. The netlist: extracted layout (capacitance only) of cap_bank, neg_gm, tail_dac; schematic of gm_in, buffer, bias, with the top level's marked wire loads.

Minutes a corner, as the record timed itself: tt 0.6, ss_cold 0.6, ss_hot 0.6, ff_cold 0.7.

![Q against the Q code around the Q = 80 code, bank code at its Q = 80 trim](../plots/q80.png)

*Q against the Q code around the Q = 80 code, bank code at its Q = 80 trim: the command above. Model: each block alone (benches/blocks/), summed by model/qbpf.py; transistors: the whole filter.*

## Failures

None: every corner ran and wrote its tables.

## Summary

| corner | trim fc / qc | Q model | Q transistors | Q error (%) | Q, trim's own | f0 model (MHz) | f0 transistors (MHz) | gain model (dB) | gain transistors (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 14 / 47 | 78.63 | 78.86 | -0.30 | 78.85 | 2439.4 | 2439.5 | 24.46 | 24.47 |
| ss_cold | 7 / 29 | 81.34 | 81.51 | -0.21 | 81.52 | 2436.1 | 2436.2 | 24.06 | 24.07 |
| ss_hot | 6 / 77 | 78.55 | 78.82 | -0.34 | 78.81 | 2442.8 | 2442.9 | 22.96 | 22.99 |
| ff_cold | 24 / 24 | 82.14 | 82.34 | -0.25 | 82.31 | 2437.6 | 2437.7 | 26.25 | 26.26 |

## Around the code

Q of the model and of the transistors at the codes around each corner's Q = 80 code.

| corner | qc | Q model | Q transistors | error (%) |
|---|---|---|---|---|
| tt | 39 | 51.72 |  |  |
| tt | 40 | 54.07 |  |  |
| tt | 41 | 56.63 |  |  |
| tt | 42 | 59.43 |  |  |
| tt | 43 | 62.50 |  |  |
| tt | 44 | 65.90 |  |  |
| tt | 45 | 69.68 |  |  |
| tt | 46 | 73.89 | 74.10 | -0.28 |
| tt | 47 | 78.63 | 78.86 | -0.30 |
| tt | 48 | 83.99 | 84.26 | -0.32 |
| tt | 49 | 90.11 |  |  |
| tt | 50 | 97.17 |  |  |
| tt | 51 | 105.40 |  |  |
| tt | 52 | 115.10 |  |  |
| tt | 53 | 126.73 |  |  |
| tt | 54 | 140.92 |  |  |
| tt | 55 | 158.61 |  |  |
| ss_cold | 21 | 50.91 |  |  |
| ss_cold | 22 | 53.48 |  |  |
| ss_cold | 23 | 56.30 |  |  |
| ss_cold | 24 | 59.41 |  |  |
| ss_cold | 25 | 62.85 |  |  |
| ss_cold | 26 | 66.68 |  |  |
| ss_cold | 27 | 70.98 |  |  |
| ss_cold | 28 | 75.83 | 75.97 | -0.19 |
| ss_cold | 29 | 81.34 | 81.51 | -0.21 |
| ss_cold | 30 | 87.68 | 87.89 | -0.23 |
| ss_cold | 31 | 95.04 |  |  |
| ss_cold | 32 | 103.69 |  |  |
| ss_cold | 33 | 114.00 |  |  |
| ss_cold | 34 | 126.51 |  |  |
| ss_cold | 35 | 142.00 |  |  |
| ss_cold | 36 | 161.67 |  |  |
| ss_cold | 37 | 187.50 |  |  |
| ss_hot | 69 | 56.42 |  |  |
| ss_hot | 70 | 58.50 |  |  |
| ss_hot | 71 | 60.74 |  |  |
| ss_hot | 72 | 63.14 |  |  |
| ss_hot | 73 | 65.74 |  |  |
| ss_hot | 74 | 68.54 |  |  |
| ss_hot | 75 | 71.59 |  |  |
| ss_hot | 76 | 74.91 | 75.16 | -0.33 |
| ss_hot | 77 | 78.55 | 78.82 | -0.34 |
| ss_hot | 78 | 82.54 | 82.84 | -0.36 |
| ss_hot | 79 | 86.94 |  |  |
| ss_hot | 80 | 91.83 |  |  |
| ss_hot | 81 | 97.27 |  |  |
| ss_hot | 82 | 103.39 |  |  |
| ss_hot | 83 | 110.31 |  |  |
| ss_hot | 84 | 118.19 |  |  |
| ss_hot | 85 | 127.25 |  |  |
| ff_cold | 16 | 46.04 |  |  |
| ff_cold | 17 | 48.82 |  |  |
| ff_cold | 18 | 51.92 |  |  |
| ff_cold | 19 | 55.39 |  |  |
| ff_cold | 20 | 59.33 |  |  |
| ff_cold | 21 | 63.81 |  |  |
| ff_cold | 22 | 68.99 |  |  |
| ff_cold | 23 | 75.02 | 75.18 | -0.22 |
| ff_cold | 24 | 82.14 | 82.34 | -0.25 |
| ff_cold | 25 | 90.68 | 90.94 | -0.28 |
| ff_cold | 26 | 101.13 |  |  |
| ff_cold | 27 | 114.18 |  |  |
| ff_cold | 28 | 130.98 |  |  |
| ff_cold | 29 | 153.39 |  |  |
| ff_cold | 30 | 184.82 |  |  |
| ff_cold | 31 | 232.02 |  |  |
| ff_cold | 32 | 311.07 |  |  |
