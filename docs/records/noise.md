# Input-referred noise over the band

Written by `benches/records/gather.py` from the runs of `make records`; do not edit by hand.

At each corner the filter is trimmed to Q = 30 and the blocks simulated at those codes (the model bench's decks). The model's differential input-referred noise is qbpf.noise_density, against the source's open-circuit voltage, on the block decks' grid from 2.2 to 2.7 GHz. The transistor points are .noise of the whole filter at the same codes at eleven frequencies from 2.2 to 2.7 GHz and at the trim's f0 (benches/records/noise_points.sp), the source, supply and code resistors noiseless as in the noise bench. Where a point falls between grid points the model is interpolated.

Failure met: the first run read the f0 point after `setplot previous`, as for the band, but a one-point .noise makes no integrated plot, so that moved off the spectrum; ngspice found no inoise_spectrum and every corner failed. Fix: the f0 point reads the current plot, as the filter block does.

Command: `signoff sim docs/records/records.toml noise_band --corner tt,ss_cold,ss_hot,ff_cold -j 4 --out build/records/noise_band`. docs/records/records.toml includes signoff/qbpf.toml, so the corners, cells and extraction are the sign-off's, at 1.2 V. Model: model/qbpf.py's noise_density from each block's .noise; transistors: .noise of the whole filter. The netlist: extracted layout (capacitance only) of cap_bank, neg_gm, tail_dac; schematic of gm_in, buffer, bias, with the top level's marked wire loads.

Minutes a corner, as the record timed itself: tt 0.4, ss_cold 0.4, ss_hot 0.3, ff_cold 0.5.

![Input-referred noise from 2.2 to 2.7 GHz at each corner](../plots/noise.png)

*Input-referred noise from 2.2 to 2.7 GHz at each corner: the command above. Model: model/qbpf.py's noise_density from each block's .noise; transistors: .noise of the whole filter.*

## Failures

None: every corner ran and wrote its tables.

## Summary

| corner | trim fc / qc | model at f0 (nV/rtHz) | transistors at f0 (nV/rtHz) | error at f0 (%) | largest error, 2.2 to 2.7 GHz (%) | model's least (nV/rtHz) |
|---|---|---|---|---|---|---|
| tt | 14 / 23 | 2.599 | 2.605 | -0.22 | -2.02 | 2.599 |
| ss_cold | 7 / 8 | 2.278 | 2.284 | -0.24 | -2.34 | 2.278 |
| ss_hot | 6 / 45 | 3.327 | 3.335 | -0.25 | -2.12 | 3.326 |
| ff_cold | 24 / 7 | 1.983 | 1.987 | -0.22 | -1.95 | 1.982 |

## Points

Model and transistors at the transistors' frequencies (nV/rtHz), f0 marked.

| corner | frequency (MHz) | model | transistors | error (%) |
|---|---|---|---|---|
| tt | 2200.00 | 3.405 | 3.359 | +1.38 |
| tt | 2250.00 | 3.123 | 3.083 | +1.29 |
| tt | 2300.00 | 2.895 | 2.864 | +1.08 |
| tt | 2350.00 | 2.728 | 2.708 | +0.72 |
| tt | 2400.00 | 2.628 | 2.622 | +0.24 |
| tt | 2441.45 (f0) | 2.599 | 2.605 | -0.22 |
| tt | 2450.00 | 2.599 | 2.608 | -0.32 |
| tt | 2500.00 | 2.638 | 2.661 | -0.86 |
| tt | 2550.00 | 2.739 | 2.776 | -1.32 |
| tt | 2600.00 | 2.892 | 2.941 | -1.66 |
| tt | 2650.00 | 3.086 | 3.146 | -1.89 |
| tt | 2700.00 | 3.313 | 3.381 | -2.02 |
| ss_cold | 2200.00 | 3.149 | 3.097 | +1.70 |
| ss_cold | 2250.00 | 2.844 | 2.798 | +1.63 |
| ss_cold | 2300.00 | 2.595 | 2.559 | +1.41 |
| ss_cold | 2350.00 | 2.412 | 2.389 | +0.97 |
| ss_cold | 2400.00 | 2.305 | 2.298 | +0.33 |
| ss_cold | 2438.18 (f0) | 2.278 | 2.284 | -0.24 |
| ss_cold | 2450.00 | 2.279 | 2.289 | -0.42 |
| ss_cold | 2500.00 | 2.332 | 2.359 | -1.13 |
| ss_cold | 2550.00 | 2.455 | 2.497 | -1.68 |
| ss_cold | 2600.00 | 2.634 | 2.689 | -2.04 |
| ss_cold | 2650.00 | 2.855 | 2.921 | -2.25 |
| ss_cold | 2700.00 | 3.108 | 3.183 | -2.34 |
| ss_hot | 2200.00 | 4.564 | 4.499 | +1.44 |
| ss_hot | 2250.00 | 4.144 | 4.087 | +1.38 |
| ss_hot | 2300.00 | 3.798 | 3.753 | +1.19 |
| ss_hot | 2350.00 | 3.539 | 3.509 | +0.84 |
| ss_hot | 2400.00 | 3.379 | 3.369 | +0.31 |
| ss_hot | 2445.02 (f0) | 3.327 | 3.335 | -0.25 |
| ss_hot | 2450.00 | 3.326 | 3.337 | -0.31 |
| ss_hot | 2500.00 | 3.378 | 3.409 | -0.93 |
| ss_hot | 2550.00 | 3.523 | 3.575 | -1.43 |
| ss_hot | 2600.00 | 3.748 | 3.816 | -1.79 |
| ss_hot | 2650.00 | 4.034 | 4.117 | -2.00 |
| ss_hot | 2700.00 | 4.366 | 4.461 | -2.12 |
| ff_cold | 2200.00 | 2.495 | 2.463 | +1.32 |
| ff_cold | 2250.00 | 2.312 | 2.284 | +1.21 |
| ff_cold | 2300.00 | 2.165 | 2.144 | +0.98 |
| ff_cold | 2350.00 | 2.060 | 2.047 | +0.63 |
| ff_cold | 2400.00 | 1.999 | 1.995 | +0.18 |
| ff_cold | 2439.68 (f0) | 1.983 | 1.987 | -0.22 |
| ff_cold | 2450.00 | 1.983 | 1.989 | -0.32 |
| ff_cold | 2500.00 | 2.010 | 2.027 | -0.81 |
| ff_cold | 2550.00 | 2.077 | 2.103 | -1.24 |
| ff_cold | 2600.00 | 2.177 | 2.212 | -1.57 |
| ff_cold | 2650.00 | 2.305 | 2.347 | -1.80 |
| ff_cold | 2700.00 | 2.455 | 2.503 | -1.95 |
