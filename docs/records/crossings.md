# Crossings of the specification's ranges

The sign-off corners pair slow transistors with slow passives and fast with fast, and hold the
supply at 1.2 V apart from each row's own supply points. The specification's ranges allow four
more cases that move the reference current and the bank's range apart, and we ran each block's
shortest bench there once: the ac bench for the filter, the bias and tail records for those
blocks, at 1.14, 1.2 and 1.26 V.

| crossing | process | temperature | rppd, cap_cmim, hbt |
|---|---|---|---|
| ff_hot_bcs | ff | 85 C | bcs |
| ss_cold_bcs | ss | -40 C | bcs |
| ss_hot_bcs | ss | 85 C | bcs |
| ff_cold_wcs | ff | -40 C | wcs |

Command: `make crossings`, which runs `signoff sim docs/records/crossings.toml BENCH --corner
ff_hot_bcs,ss_cold_bcs,ss_hot_bcs,ff_cold_wcs --at vdd=1.14,1.2,1.26` for ac, bias and tail.
docs/records/crossings.toml includes signoff/qbpf.toml and adds the four corners, so the filter
is the one signed off: neg_gm, tail_dac and cap_bank as their extraction (capacitance only),
bias, gm_in and buffer as schematics with their wire loads. The figures below are from the run
on the final design of this record's commit.

## Filter (ac bench)

Codes are chosen at 1.2 V; the drift columns hold the codes and move the supply.

| crossing | fc, qc | f0 error | Q | Q drift, 1.14 / 1.26 V | f0 drift, 1.14 / 1.26 V | gain, 1.14 V |
|---|---|---|---|---|---|---|
| ff_hot_bcs | 23, 36 | +4.00 MHz | 29.68 | -1.05% / +0.69% | -0.08 / +0.10 MHz | 16.02 dB |
| ss_cold_bcs | 24, 8 | -0.34 MHz | 30.06 | -1.65% / +1.33% | -0.11 / +0.12 MHz | 15.78 dB |
| ss_hot_bcs | 24, 42 | -4.54 MHz | 30.09 | -1.35% / +0.97% | -0.09 / +0.09 MHz | 14.79 dB |
| ff_cold_wcs | 7, 8 | -5.22 MHz | 30.49 | -0.89% / +0.68% | -0.10 / +0.11 MHz | 16.52 dB |

Every row that the ac bench measures holds at every crossing and supply point: f0 within 5.3 MHz
(limit 15), Q 29.7 to 30.5 (27 to 33), Q drift within 1.7% (5%), f0 drift within 0.12 MHz (8),
gain at least 14.7 dB (12). The bank keeps at least 7 codes spare at each end here, so the fast passives
under slow transistors and the reverse stay inside its range.

## Bias and tail records

Iref and the bias levels do not move with the supply (within 1 mV; vcmi within 10 mV). The
unit margin is the DAC mirror's drain over its Vdsat with the tail held at 0.41 V, below any
level the trimmed filter reaches at Q = 30.

| crossing | Iref | against tt (20.31 uA) | nb | ncas | DAC unit | unit margin | tail at code 23, drift over 1.14 to 1.26 V |
|---|---|---|---|---|---|---|---|
| ff_hot_bcs | 23.54 uA | +15.9% | 0.349 V | 0.721 V | 5.82 uA | 81 mV | 158.3 uA, 0.21% |
| ss_cold_bcs | 20.75 uA | +2.2% | 0.438 V | 0.759 V | 4.82 uA | 84 mV | 130.6 uA, 0.24% |
| ss_hot_bcs | 21.12 uA | +4.0% | 0.416 V | 0.750 V | 5.05 uA | 40 mV | 136.9 uA, 0.24% |
| ff_cold_wcs | 19.50 uA | -4.0% | 0.355 V | 0.723 V | 4.77 uA | 150 mV | 129.3 uA, 0.22% |

## Findings

No block stopped working, and no row of the ac bench missed (the only filter bench run here),
so no crossing became a sign-off corner. Two budgets of the architecture are passed at a
crossing:

- Iref is 15.9% high at ff_hot_bcs against the +/-15% budget. The DAC's range and gm_in are
  sized for Iref within +/-20%, and the filter trims to Q 29.68 there. This stands in
  signoff/pending.
- At ss_hot_bcs the DAC mirror has 40 mV over its Vdsat when its tail is held at 0.41 V. The
  headroom record (docs/records/headroom.md, `make headroom`) measures it in the trimmed filter
  at 1.14 V: 43 to 45 mV, with gm_in's sink and the vcmi output further under the 50 mV rule
  there. These stand in signoff/pending.

The first run of these crossings, on the first-cut filter before the pair was resized for
linearity and the core drawn, also met every row of the ac bench, with Iref from -2.6% to +18.3% of tt.
