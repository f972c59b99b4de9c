# Input-referred noise over the band

Written by `benches/records/gather.py` from the runs of `make records`; do not edit by hand.

At each corner the filter is trimmed to Q = 30 and the blocks simulated at those codes (the model bench's decks). The model's differential input-referred noise is qbpf.noise_density, against the source's open-circuit voltage, on the block decks' grid from 2.2 to 2.7 GHz. The transistor points are .noise of the whole filter at the same codes at eleven frequencies from 2.2 to 2.7 GHz and at the trim's f0 (benches/records/noise_points.sp), the source, supply and code resistors noiseless as in the noise bench. Where a point falls between grid points the model is interpolated.

Failure met: the first run read the f0 point after `setplot previous`, as for the band, but a one-point .noise makes no integrated plot, so that moved off the spectrum; ngspice found no inoise_spectrum and every corner failed. Fix: the f0 point reads the current plot, as the filter block does.

Command: `signoff sim docs/records/records.toml noise_band --corner tt,ss_cold,ss_hot,ff_cold -j 4 --out build/records/noise_band`. docs/records/records.toml includes signoff/qbpf.toml, so the corners, cells and extraction are the sign-off's, at 1.2 V. Model: model/qbpf.py's noise_density from each block's .noise; transistors: .noise of the whole filter. The netlist: extracted layout (capacitance only) of cap_bank, neg_gm, tail_dac; schematic of gm_in, buffer, bias, with the top level's marked wire loads.

Minutes a corner, as the record timed itself: tt 0.6, ss_cold 0.6, ss_hot 0.5, ff_cold 0.6.

![Input-referred noise from 2.2 to 2.7 GHz at each corner](../plots/noise.png)

*Input-referred noise from 2.2 to 2.7 GHz at each corner: the command above. Model: model/qbpf.py's noise_density from each block's .noise; transistors: .noise of the whole filter.*

## Failures

None: every corner ran and wrote its tables.

## Summary

| corner | trim fc / qc | model at f0 (nV/rtHz) | transistors at f0 (nV/rtHz) | error at f0 (%) | largest error, 2.2 to 2.7 GHz (%) | model's least (nV/rtHz) |
|---|---|---|---|---|---|---|
| tt | 14 / 24 | 2.602 | 2.608 | -0.22 | -2.02 | 2.602 |
| ss_cold | 6 / 8 | 2.278 | 2.284 | -0.24 | -2.33 | 2.278 |
| ss_hot | 6 / 46 | 3.329 | 3.337 | -0.25 | -2.12 | 3.328 |
| ff_cold | 24 / 7 | 1.983 | 1.987 | -0.22 | -1.96 | 1.983 |

## Points

Model and transistors at the transistors' frequencies (nV/rtHz), f0 marked.

| corner | frequency (MHz) | model | transistors | error (%) |
|---|---|---|---|---|
| tt | 2200.00 | 3.397 | 3.351 | +1.37 |
| tt | 2250.00 | 3.117 | 3.078 | +1.28 |
| tt | 2300.00 | 2.891 | 2.860 | +1.06 |
| tt | 2350.00 | 2.726 | 2.707 | +0.70 |
| tt | 2400.00 | 2.629 | 2.623 | +0.22 |
| tt | 2439.52 (f0) | 2.602 | 2.608 | -0.22 |
| tt | 2450.00 | 2.602 | 2.611 | -0.34 |
| tt | 2500.00 | 2.644 | 2.667 | -0.88 |
| tt | 2550.00 | 2.747 | 2.784 | -1.34 |
| tt | 2600.00 | 2.902 | 2.951 | -1.67 |
| tt | 2650.00 | 3.098 | 3.158 | -1.89 |
| tt | 2700.00 | 3.326 | 3.395 | -2.02 |
| ss_cold | 2200.00 | 3.202 | 3.148 | +1.70 |
| ss_cold | 2250.00 | 2.891 | 2.844 | +1.66 |
| ss_cold | 2300.00 | 2.634 | 2.596 | +1.47 |
| ss_cold | 2350.00 | 2.440 | 2.414 | +1.07 |
| ss_cold | 2400.00 | 2.319 | 2.309 | +0.46 |
| ss_cold | 2447.99 (f0) | 2.278 | 2.284 | -0.24 |
| ss_cold | 2450.00 | 2.278 | 2.284 | -0.27 |
| ss_cold | 2500.00 | 2.316 | 2.339 | -1.00 |
| ss_cold | 2550.00 | 2.424 | 2.463 | -1.58 |
| ss_cold | 2600.00 | 2.590 | 2.643 | -1.99 |
| ss_cold | 2650.00 | 2.802 | 2.865 | -2.22 |
| ss_cold | 2700.00 | 3.046 | 3.119 | -2.33 |
| ss_hot | 2200.00 | 4.551 | 4.487 | +1.44 |
| ss_hot | 2250.00 | 4.133 | 4.077 | +1.38 |
| ss_hot | 2300.00 | 3.789 | 3.745 | +1.18 |
| ss_hot | 2350.00 | 3.533 | 3.505 | +0.82 |
| ss_hot | 2400.00 | 3.378 | 3.368 | +0.29 |
| ss_hot | 2443.03 (f0) | 3.329 | 3.337 | -0.25 |
| ss_hot | 2450.00 | 3.328 | 3.340 | -0.34 |
| ss_hot | 2500.00 | 3.384 | 3.416 | -0.95 |
| ss_hot | 2550.00 | 3.534 | 3.586 | -1.45 |
| ss_hot | 2600.00 | 3.762 | 3.830 | -1.80 |
| ss_hot | 2650.00 | 4.051 | 4.134 | -2.01 |
| ss_hot | 2700.00 | 4.385 | 4.480 | -2.12 |
| ff_cold | 2200.00 | 2.488 | 2.456 | +1.32 |
| ff_cold | 2250.00 | 2.306 | 2.279 | +1.20 |
| ff_cold | 2300.00 | 2.161 | 2.140 | +0.97 |
| ff_cold | 2350.00 | 2.057 | 2.044 | +0.62 |
| ff_cold | 2400.00 | 1.997 | 1.994 | +0.16 |
| ff_cold | 2437.53 (f0) | 1.983 | 1.987 | -0.22 |
| ff_cold | 2450.00 | 1.983 | 1.990 | -0.34 |
| ff_cold | 2500.00 | 2.013 | 2.029 | -0.83 |
| ff_cold | 2550.00 | 2.081 | 2.107 | -1.25 |
| ff_cold | 2600.00 | 2.183 | 2.218 | -1.58 |
| ff_cold | 2650.00 | 2.312 | 2.355 | -1.81 |
| ff_cold | 2700.00 | 2.463 | 2.512 | -1.96 |
