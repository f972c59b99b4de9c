# IIP3 and compression against tone level

Written by `benches/records/gather.py` from the runs of `make records`; do not edit by hand.

At each corner the filter is trimmed to Q = 30 and the blocks simulated at those codes (the model bench's decks). The model's IIP3 at each level is the intercept from the two tones' describing functions: two tones at f0 -/+ 10 MHz, the tank's envelope solved over the odd harmonics of the offset up to the eleventh, the pair drawing N_pair(|w|) w and gm_in injecting N_gm(|u|) u (benches/records/levels.py, TwoTone). The pair's N lies between its two DC sweeps, tail on the DAC and held, by the tail's share at the tones' difference and sum (qbpf.tail_share), taken for each IM3 side as qbpf.intercept takes it. Below the sweeps' fit span (0.1 V) N(a) is the odd fit's series c1 + 3/4 c3 a^2 + 5/8 c5 a^4, so the small-signal end equals qbpf.intercept; above it, the sweeps' own describing function. The gain change is the two tones' fundamental against small signal. One tone's compression at f0 and P1dB are model/qbpf.py's compression_db and p1db; between the sweeps' 5 mV steps they read no compression below about 1 mV a tone.

The transistor points, at tt only, are the iip3 bench's two-tone transient (benches/records/tones.sp: tones f0 -/+ about 10 MHz, 4 ps steps, trapezoidal, a 50 ns window after 40 ns) at 2, 4 and 8 mV a tone, read by benches/tones.py. Each transient takes about 4 minutes with the core extracted, so the record stops at three levels to stay near 15 minutes. Their gain change is the output's tones against the AC gain from the source at the same codes. Levels are open-circuit peak volts a tone from the 100 ohm source; Pin is one tone's available power. The other corners are model only: not run on transistors.

Failure met: the first version ran the three levels as three transients in one ngspice session. The second and third started from a false operating point (the tank at -0.24 V and 0.03 V against vdd, after dynamic gmin stepping from the end of the transient before) and read +0.87 dB and +0.47 dB of gain against the AC, and IIP3 -29.2 and -24.6 dBm, with no error in the log. Fix: one ngspice run a level, and each transient's tank common mode at its start must lie within 50 mV of vdd, or the record fails; run alone, the 4 and 8 mV points agree with the model (the tables below).

Command: `signoff sim docs/records/records.toml levels --corner tt,ss_cold,ss_hot,ff_cold -j 4 --out build/records/levels`. docs/records/records.toml includes signoff/qbpf.toml, so the corners, cells and extraction are the sign-off's, at 1.2 V. Model: the blocks' admittances and DC sweeps in model/qbpf.py; transistors: the whole filter at tt. The netlist: extracted layout (capacitance only) of cap_bank, neg_gm, tail_dac; schematic of gm_in, buffer, bias, with the top level's marked wire loads.

Minutes a corner, as the record timed itself: tt 8.8, ss_cold 0.4, ss_hot 0.3, ff_cold 0.5.

![IIP3 and the two tones' gain change against the level of a tone](../plots/iip3_level.png)

*IIP3 and the two tones' gain change against the level of a tone: the command above. Model: the blocks' admittances and DC sweeps in model/qbpf.py; transistors: the whole filter at tt.*

## Failures

None: every corner ran and wrote its tables.

## Summary

Small-signal IIP3 is qbpf.intercept (the model bench's iip3_grid_dbm); the two-tone one at 2 mV is the describing functions' at the iip3 bench's level. The model's levels stop at the last (three a factor of 2 from 0.5 mV) whose two tones keep the tank's and gm_in's gates' peak swing within the DC sweeps (+/-0.3 V): past their ends the sweeps hold their end values and stand for no circuit. The tank's one-tone swing at P1dB is checked the same way.

| corner | trim fc / qc | model IIP3, small signal (dBm) | model IIP3 at 2 mV (dBm) | model P1dB, one tone (dBm) | tank at P1dB (mV peak) | model's top level (mV) | transistor IIP3 (dBm) |
|---|---|---|---|---|---|---|---|
| tt | 14 / 23 | -22.62 | -22.59 | -31.94 | 153 | 25.4 | -22.50 at 2 mV, -22.44 at 4 mV, -22.13 at 8 mV |
| ss_cold | 7 / 8 | -24.64 | -24.52 | -32.73 | 128 | 25.4 | not run |
| ss_hot | 6 / 45 | -20.20 | -20.19 | -29.75 | 167 | 25.4 | not run |
| ff_cold | 24 / 7 | -25.46 | -25.32 | -33.71 | 144 | 20.2 | not run |

## tt

| tone (mV) | Pin a tone (dBm) | IIP3 model (dBm) | IIP3 transistors (dBm) | two tones' gain change, model (dB) | two tones' gain change, transistors (dB) | one tone's compression, model (dB) |
|---|---|---|---|---|---|---|
| 0.500 | -65.05 | -22.62 |  | -0.002 |  | -0.000 |
| 0.630 | -63.04 | -22.62 |  | -0.003 |  | -0.000 |
| 0.794 | -61.04 | -22.62 |  | -0.004 |  | -0.001 |
| 1.000 | -59.03 | -22.61 |  | -0.007 |  | -0.002 |
| 1.260 | -57.02 | -22.61 |  | -0.011 |  | -0.003 |
| 1.587 | -55.02 | -22.60 |  | -0.017 |  | -0.006 |
| 2.000 | -53.01 | -22.59 | -22.50 | -0.027 | -0.031 | -0.009 |
| 2.520 | -51.00 | -22.57 |  | -0.043 |  | -0.015 |
| 3.175 | -49.00 | -22.54 |  | -0.067 |  | -0.024 |
| 4.000 | -46.99 | -22.50 | -22.44 | -0.106 | -0.108 | -0.039 |
| 5.040 | -44.98 | -22.43 |  | -0.166 |  | -0.062 |
| 6.350 | -42.98 | -22.32 |  | -0.258 |  | -0.098 |
| 8.000 | -40.97 | -22.14 | -22.13 | -0.397 | -0.398 | -0.155 |
| 10.079 | -38.96 | -21.78 |  | -0.594 |  | -0.242 |
| 12.699 | -36.96 | -21.17 |  | -0.858 |  | -0.378 |
| 16.000 | -34.95 | -20.22 |  | -1.178 |  | -0.572 |
| 20.159 | -32.94 | -18.87 |  | -1.531 |  | -0.840 |
| 25.398 | -30.93 | -17.09 |  | -1.879 |  | -1.178 |

## ss_cold

| tone (mV) | Pin a tone (dBm) | IIP3 model (dBm) | IIP3 transistors (dBm) | two tones' gain change, model (dB) | two tones' gain change, transistors (dB) | one tone's compression, model (dB) |
|---|---|---|---|---|---|---|
| 0.500 | -65.05 | -24.64 |  | -0.003 |  | -0.000 |
| 0.630 | -63.04 | -24.63 |  | -0.004 |  | -0.000 |
| 0.794 | -61.04 | -24.62 |  | -0.007 |  | -0.001 |
| 1.000 | -59.03 | -24.61 |  | -0.011 |  | -0.003 |
| 1.260 | -57.02 | -24.59 |  | -0.017 |  | -0.005 |
| 1.587 | -55.02 | -24.56 |  | -0.027 |  | -0.008 |
| 2.000 | -53.01 | -24.52 |  | -0.043 |  | -0.014 |
| 2.520 | -51.00 | -24.44 |  | -0.067 |  | -0.023 |
| 3.175 | -49.00 | -24.33 |  | -0.104 |  | -0.037 |
| 4.000 | -46.99 | -24.16 |  | -0.161 |  | -0.059 |
| 5.040 | -44.98 | -23.89 |  | -0.244 |  | -0.094 |
| 6.350 | -42.98 | -23.49 |  | -0.363 |  | -0.147 |
| 8.000 | -40.97 | -22.92 |  | -0.524 |  | -0.228 |
| 10.079 | -38.96 | -22.04 |  | -0.726 |  | -0.346 |
| 12.699 | -36.96 | -20.75 |  | -0.952 |  | -0.511 |
| 16.000 | -34.95 | -19.01 |  | -1.179 |  | -0.724 |
| 20.159 | -32.94 | -16.74 |  | -1.374 |  | -0.973 |
| 25.398 | -30.93 | -13.73 |  | -1.505 |  | -1.230 |

## ss_hot

| tone (mV) | Pin a tone (dBm) | IIP3 model (dBm) | IIP3 transistors (dBm) | two tones' gain change, model (dB) | two tones' gain change, transistors (dB) | one tone's compression, model (dB) |
|---|---|---|---|---|---|---|
| 0.500 | -65.05 | -20.20 |  | -0.001 |  | +0.000 |
| 0.630 | -63.04 | -20.20 |  | -0.002 |  | +0.000 |
| 0.794 | -61.04 | -20.20 |  | -0.002 |  | -0.000 |
| 1.000 | -59.03 | -20.20 |  | -0.004 |  | -0.001 |
| 1.260 | -57.02 | -20.19 |  | -0.006 |  | -0.002 |
| 1.587 | -55.02 | -20.19 |  | -0.010 |  | -0.003 |
| 2.000 | -53.01 | -20.19 |  | -0.015 |  | -0.005 |
| 2.520 | -51.00 | -20.18 |  | -0.024 |  | -0.009 |
| 3.175 | -49.00 | -20.16 |  | -0.038 |  | -0.014 |
| 4.000 | -46.99 | -20.14 |  | -0.061 |  | -0.022 |
| 5.040 | -44.98 | -20.11 |  | -0.096 |  | -0.036 |
| 6.350 | -42.98 | -20.06 |  | -0.150 |  | -0.057 |
| 8.000 | -40.97 | -19.97 |  | -0.235 |  | -0.091 |
| 10.079 | -38.96 | -19.86 |  | -0.365 |  | -0.143 |
| 12.699 | -36.96 | -19.64 |  | -0.557 |  | -0.223 |
| 16.000 | -34.95 | -19.24 |  | -0.827 |  | -0.347 |
| 20.159 | -32.94 | -18.57 |  | -1.180 |  | -0.533 |
| 25.398 | -30.93 | -17.53 |  | -1.600 |  | -0.799 |

## ff_cold

| tone (mV) | Pin a tone (dBm) | IIP3 model (dBm) | IIP3 transistors (dBm) | two tones' gain change, model (dB) | two tones' gain change, transistors (dB) | one tone's compression, model (dB) |
|---|---|---|---|---|---|---|
| 0.500 | -65.05 | -25.45 |  | -0.003 |  | +0.000 |
| 0.630 | -63.04 | -25.45 |  | -0.005 |  | -0.000 |
| 0.794 | -61.04 | -25.44 |  | -0.008 |  | -0.002 |
| 1.000 | -59.03 | -25.42 |  | -0.013 |  | -0.004 |
| 1.260 | -57.02 | -25.40 |  | -0.021 |  | -0.006 |
| 1.587 | -55.02 | -25.37 |  | -0.033 |  | -0.011 |
| 2.000 | -53.01 | -25.32 |  | -0.051 |  | -0.018 |
| 2.520 | -51.00 | -25.24 |  | -0.080 |  | -0.031 |
| 3.175 | -49.00 | -25.11 |  | -0.124 |  | -0.050 |
| 4.000 | -46.99 | -24.92 |  | -0.191 |  | -0.078 |
| 5.040 | -44.98 | -24.63 |  | -0.289 |  | -0.120 |
| 6.350 | -42.98 | -24.21 |  | -0.427 |  | -0.184 |
| 8.000 | -40.97 | -23.53 |  | -0.610 |  | -0.280 |
| 10.079 | -38.96 | -22.51 |  | -0.830 |  | -0.417 |
| 12.699 | -36.96 | -21.07 |  | -1.067 |  | -0.605 |
| 16.000 | -34.95 | -19.14 |  | -1.291 |  | -0.839 |
| 20.159 | -32.94 | -16.59 |  | -1.466 |  | -1.102 |
