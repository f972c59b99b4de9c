# IIP3 and compression against tone level

Written by `benches/records/gather.py` from the runs of `make records`; do not edit by hand.

At each corner the filter is trimmed to Q = 30 and the blocks simulated at those codes (the model bench's decks). The model's IIP3 at each level is the intercept from the two tones' describing functions: two tones at f0 -/+ 10 MHz, the tank's envelope solved over the odd harmonics of the offset up to the eleventh, the pair drawing N_pair(|w|) w and gm_in injecting N_gm(|u|) u (benches/records/levels.py, TwoTone). The pair's N lies between its two DC sweeps, tail on the DAC and held, by the tail's share at the tones' difference and sum (qbpf.tail_share), taken for each IM3 side as qbpf.intercept takes it. Below the sweeps' fit span (0.1 V) N(a) is the odd fit's series c1 + 3/4 c3 a^2 + 5/8 c5 a^4, so the small-signal end equals qbpf.intercept; above it, the sweeps' own describing function. The gain change is the two tones' fundamental against small signal. One tone's compression at f0 and P1dB are model/qbpf.py's compression_db and p1db; between the sweeps' 5 mV steps they read no compression below about 1 mV a tone.

The transistor points, at tt only, are the iip3 bench's two-tone transient (benches/records/tones.sp: tones f0 -/+ about 10 MHz, 4 ps steps, trapezoidal, a 50 ns window after 40 ns) at 2, 4 and 8 mV a tone, read by benches/tones.py. Each transient takes about 4 minutes with the core extracted, so the record stops at three levels to stay near 15 minutes. Their gain change is the output's tones against the AC gain from the source at the same codes. Levels are open-circuit peak volts a tone from the 100 ohm source; Pin is one tone's available power. The other corners are model only: not run on transistors.

Failure met: the first version ran the three levels as three transients in one ngspice session. The second and third started from a false operating point (the tank at -0.24 V and 0.03 V against vdd, after dynamic gmin stepping from the end of the transient before) and read +0.87 dB and +0.47 dB of gain against the AC, and IIP3 -29.2 and -24.6 dBm, with no error in the log. Fix: one ngspice run a level, and each transient's tank common mode at its start must lie within 50 mV of vdd, or the record fails; run alone, the 4 and 8 mV points agree with the model (the tables below).

Command: `signoff sim docs/records/records.toml levels --corner tt,ss_cold,ss_hot,ff_cold -j 4 --out build/records/levels`. docs/records/records.toml includes signoff/qbpf.toml, so the corners, cells and extraction are the sign-off's, at 1.2 V. Model: the blocks' admittances and DC sweeps in model/qbpf.py; transistors: the whole filter at tt. The netlist: extracted layout (capacitance only) of cap_bank, neg_gm, tail_dac; schematic of gm_in, buffer, bias, with the top level's marked wire loads.

Minutes a corner, as the record timed itself: tt 9.8, ss_cold 0.5, ss_hot 0.4, ff_cold 0.5.

![IIP3 and the two tones' gain change against the level of a tone](../plots/iip3_level.png)

*IIP3 and the two tones' gain change against the level of a tone: the command above. Model: the blocks' admittances and DC sweeps in model/qbpf.py; transistors: the whole filter at tt.*

## Failures

None: every corner ran and wrote its tables.

## Summary

Small-signal IIP3 is qbpf.intercept (the model bench's iip3_model_dbm); the two-tone one at 2 mV is the describing functions' at the iip3 bench's level. The model's levels stop at the last (three a factor of 2 from 0.5 mV) whose two tones keep the tank's and gm_in's gates' peak swing within the DC sweeps (+/-0.3 V): past their ends the sweeps hold their end values and stand for no circuit. The tank's one-tone swing at P1dB is checked the same way.

| corner | trim fc / qc | model IIP3, small signal (dBm) | model IIP3 at 2 mV (dBm) | model P1dB, one tone (dBm) | tank at P1dB (mV peak) | model's top level (mV) | transistor IIP3 (dBm) |
|---|---|---|---|---|---|---|---|
| tt | 14 / 24 | -22.44 | -22.42 | -31.92 | 156 | 25.4 | -22.39 at 2 mV, -22.33 at 4 mV, -22.06 at 8 mV |
| ss_cold | 6 / 8 | -24.40 | -24.28 | -32.45 | 132 | 25.4 | not run |
| ss_hot | 6 / 46 | -20.10 | -20.09 | -29.62 | 170 | 25.4 | not run |
| ff_cold | 24 / 7 | -25.18 | -25.05 | -33.41 | 148 | 20.2 | not run |

## tt

| tone (mV) | Pin a tone (dBm) | IIP3 model (dBm) | IIP3 transistors (dBm) | two tones' gain change, model (dB) | two tones' gain change, transistors (dB) | one tone's compression, model (dB) |
|---|---|---|---|---|---|---|
| 0.500 | -65.05 | -22.44 |  | -0.002 |  | -0.000 |
| 0.630 | -63.04 | -22.44 |  | -0.003 |  | -0.000 |
| 0.794 | -61.04 | -22.43 |  | -0.004 |  | -0.001 |
| 1.000 | -59.03 | -22.43 |  | -0.007 |  | -0.002 |
| 1.260 | -57.02 | -22.43 |  | -0.010 |  | -0.003 |
| 1.587 | -55.02 | -22.42 |  | -0.016 |  | -0.006 |
| 2.000 | -53.01 | -22.42 | -22.39 | -0.026 | -0.030 | -0.009 |
| 2.520 | -51.00 | -22.41 |  | -0.041 |  | -0.015 |
| 3.175 | -49.00 | -22.39 |  | -0.065 |  | -0.024 |
| 4.000 | -46.99 | -22.35 | -22.33 | -0.103 | -0.106 | -0.038 |
| 5.040 | -44.98 | -22.31 |  | -0.161 |  | -0.061 |
| 6.350 | -42.98 | -22.23 |  | -0.252 |  | -0.096 |
| 8.000 | -40.97 | -22.08 | -22.06 | -0.389 | -0.392 | -0.152 |
| 10.079 | -38.96 | -21.74 |  | -0.586 |  | -0.238 |
| 12.699 | -36.96 | -21.17 |  | -0.851 |  | -0.372 |
| 16.000 | -34.95 | -20.25 |  | -1.176 |  | -0.566 |
| 20.159 | -32.94 | -18.94 |  | -1.536 |  | -0.834 |
| 25.398 | -30.93 | -17.19 |  | -1.893 |  | -1.176 |

## ss_cold

| tone (mV) | Pin a tone (dBm) | IIP3 model (dBm) | IIP3 transistors (dBm) | two tones' gain change, model (dB) | two tones' gain change, transistors (dB) | one tone's compression, model (dB) |
|---|---|---|---|---|---|---|
| 0.500 | -65.05 | -24.39 |  | -0.003 |  | -0.000 |
| 0.630 | -63.04 | -24.39 |  | -0.004 |  | -0.000 |
| 0.794 | -61.04 | -24.38 |  | -0.006 |  | -0.000 |
| 1.000 | -59.03 | -24.37 |  | -0.010 |  | -0.003 |
| 1.260 | -57.02 | -24.35 |  | -0.016 |  | -0.005 |
| 1.587 | -55.02 | -24.32 |  | -0.026 |  | -0.008 |
| 2.000 | -53.01 | -24.28 |  | -0.040 |  | -0.013 |
| 2.520 | -51.00 | -24.21 |  | -0.063 |  | -0.022 |
| 3.175 | -49.00 | -24.10 |  | -0.099 |  | -0.035 |
| 4.000 | -46.99 | -23.94 |  | -0.152 |  | -0.056 |
| 5.040 | -44.98 | -23.69 |  | -0.232 |  | -0.088 |
| 6.350 | -42.98 | -23.31 |  | -0.345 |  | -0.139 |
| 8.000 | -40.97 | -22.77 |  | -0.501 |  | -0.215 |
| 10.079 | -38.96 | -21.92 |  | -0.698 |  | -0.328 |
| 12.699 | -36.96 | -20.67 |  | -0.921 |  | -0.486 |
| 16.000 | -34.95 | -18.97 |  | -1.146 |  | -0.693 |
| 20.159 | -32.94 | -16.74 |  | -1.342 |  | -0.937 |
| 25.398 | -30.93 | -13.78 |  | -1.477 |  | -1.192 |

## ss_hot

| tone (mV) | Pin a tone (dBm) | IIP3 model (dBm) | IIP3 transistors (dBm) | two tones' gain change, model (dB) | two tones' gain change, transistors (dB) | one tone's compression, model (dB) |
|---|---|---|---|---|---|---|
| 0.500 | -65.05 | -20.10 |  | -0.001 |  | +0.000 |
| 0.630 | -63.04 | -20.10 |  | -0.001 |  | +0.000 |
| 0.794 | -61.04 | -20.10 |  | -0.002 |  | -0.000 |
| 1.000 | -59.03 | -20.10 |  | -0.004 |  | -0.001 |
| 1.260 | -57.02 | -20.10 |  | -0.006 |  | -0.002 |
| 1.587 | -55.02 | -20.09 |  | -0.009 |  | -0.003 |
| 2.000 | -53.01 | -20.09 |  | -0.015 |  | -0.005 |
| 2.520 | -51.00 | -20.08 |  | -0.024 |  | -0.008 |
| 3.175 | -49.00 | -20.06 |  | -0.038 |  | -0.014 |
| 4.000 | -46.99 | -20.04 |  | -0.059 |  | -0.022 |
| 5.040 | -44.98 | -20.00 |  | -0.094 |  | -0.035 |
| 6.350 | -42.98 | -19.94 |  | -0.147 |  | -0.056 |
| 8.000 | -40.97 | -19.85 |  | -0.229 |  | -0.089 |
| 10.079 | -38.96 | -19.72 |  | -0.354 |  | -0.140 |
| 12.699 | -36.96 | -19.52 |  | -0.541 |  | -0.218 |
| 16.000 | -34.95 | -19.13 |  | -0.806 |  | -0.338 |
| 20.159 | -32.94 | -18.49 |  | -1.154 |  | -0.518 |
| 25.398 | -30.93 | -17.49 |  | -1.573 |  | -0.779 |

## ff_cold

| tone (mV) | Pin a tone (dBm) | IIP3 model (dBm) | IIP3 transistors (dBm) | two tones' gain change, model (dB) | two tones' gain change, transistors (dB) | one tone's compression, model (dB) |
|---|---|---|---|---|---|---|
| 0.500 | -65.05 | -25.17 |  | -0.003 |  | +0.000 |
| 0.630 | -63.04 | -25.17 |  | -0.005 |  | -0.000 |
| 0.794 | -61.04 | -25.16 |  | -0.008 |  | -0.002 |
| 1.000 | -59.03 | -25.15 |  | -0.012 |  | -0.004 |
| 1.260 | -57.02 | -25.13 |  | -0.019 |  | -0.006 |
| 1.587 | -55.02 | -25.10 |  | -0.030 |  | -0.010 |
| 2.000 | -53.01 | -25.05 |  | -0.048 |  | -0.017 |
| 2.520 | -51.00 | -24.97 |  | -0.075 |  | -0.027 |
| 3.175 | -49.00 | -24.85 |  | -0.117 |  | -0.047 |
| 4.000 | -46.99 | -24.67 |  | -0.180 |  | -0.073 |
| 5.040 | -44.98 | -24.40 |  | -0.273 |  | -0.112 |
| 6.350 | -42.98 | -24.01 |  | -0.405 |  | -0.172 |
| 8.000 | -40.97 | -23.37 |  | -0.582 |  | -0.263 |
| 10.079 | -38.96 | -22.39 |  | -0.797 |  | -0.395 |
| 12.699 | -36.96 | -20.99 |  | -1.031 |  | -0.575 |
| 16.000 | -34.95 | -19.10 |  | -1.254 |  | -0.803 |
| 20.159 | -32.94 | -16.59 |  | -1.431 |  | -1.062 |
