# qbpf: 2.442 GHz Q-enhanced LC bandpass filter

qbpf is a hard IP block for the receive path of a 2.4 GHz ISM radio on IHP SG13G2 at 1.2 V
(1.14 to 1.26 V, -40 to 85 C). It sits between the LNA and the mixer and narrows the band
with a centre-tapped 5 nH LC tank whose Q0 of about 12 is lifted to an enhanced Q of 30 by a
cross-coupled negative-resistance pair. A bank code (fc, 5 bits) sets f0 and a Q code (qc, 7
bits) sets the pair's tail current, both chosen at the nominal supply. The tank, the pair and
the tail DAC are sized without simulation by the procedure of "A Q-Enhanced LC Bandpass Filter
using CAIRO+" (sections II and III), carried to SG13G2 with gm/ID tables made in ngspice.

## Block diagram

```
                           vdd
                            | centre tap
                 +---- ind5n_ct (5 nH pi-model, Q0 = 15; outside the drawn core) ----+
                 |                                                                     |
 inp --+         tp ------------+----------------+----------------+-------------------- tn
       | gm_in   |              |                |                |                     |
 inn --+ (degen. pair, cascoded)+   cap_bank     |   neg_gm       |   buffer ---> outp, outn
        ^ vcmi, ngm, ncg            ^ fc[4:0]         | tail          ^ nbuf      (mixer gates)
        |                                          tail_dac <-- qc[6:0]
 vref --> bias (rppd) --> ngm, ncg, nb, ncas, nbuf, vcmi  ^ nb, ncas
```

## Results

Every figure below is from one whole sign-off run, `signoff run signoff/qbpf.toml` (as
`make check` runs it), on the schematic with estimated wire loads: corners tt, ss_cold, ss_hot
and ff_cold, at the supply points each row names, and 20 fixed-seed mismatch samples a corner
for ripple. The worst figure and where it fell are shown; the range covers every corner and
supply point. The verdict of that run is SIGNOFF OPEN: model_q has no model yet (see
`signoff/pending`). Nothing is drawn or extracted yet.

| row | limit | worst | where | range | status |
|---|---|---|---|---|---|
| function_tt (f0 +/- 200 MHz rejection, transient) | >= 10 dB | 13.8 dB | tt | | met |
| function, every corner | >= 10 dB | 13.5 dB | ss_hot | 13.5 to 14.0 | met |
| f0_error at the best bank code | +/-15 MHz | 6.56 MHz | ss_cold | 0.96 to 6.56 | met |
| q_enh at the best Q code | 27 to 33 | 29.3 | ff_cold | 29.3 to 29.9 | met |
| q_supply, codes fixed, 1.14 to 1.26 V | +/-5% | -1.44% | ff_cold, 1.14 V | -1.44 to +1.10 | met |
| step_decay | >= 0 dB | 80.2 dB | tt, 1.26 V | 80.2 to 83.3 | met |
| f0_supply, codes fixed | +/-8 MHz | -0.16 MHz | ss_cold, 1.14 V | -0.16 to +0.15 | met |
| ripple, 100 MHz on vdd, mismatch | <= -30 dB | -48.8 dB | ss_hot, sample 10 | -83.6 to -48.8 | met |
| gain at f0 | >= 12 dB | 17.8 dB | ss_hot, 1.14 V | 17.8 to 21.1 | met |
| noise at f0 (.noise) | <= 4 nV/rtHz | 2.61 nV/rtHz | ss_hot, 1.14 V | 1.58 to 2.61 | met |
| power | <= 10 mW | 6.63 mW | tt | | met |
| model_q | +/-10% | | | | not built |
| q80 (stretch) | 68 to 92 | 77.5 | ff_cold | 77.5 to 82.5 | met |
| iip3 (stretch) | >= -20 dBm | -27.7 dBm | tt | | missed |

Trim codes chosen at 1.2 V: fc 14 and qc 23 at tt, fc 7 and qc 8 at ss_cold, fc 7 and qc 46 at
ss_hot, fc 23 and qc 6 at ff_cold.

## Use

Two commands do all set-up on a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make` | installs the Python packages, builds the gm/ID tables, runs the sizing procedure, runs every bench at tt and prints the results table |
| `make check` | what CI runs (`.ci/run`): set-up, tables and sizing from source, the tests, and the whole sign-off `signoff run signoff/qbpf.toml` |

`make generate` copies the sizing procedure's output into `ip/` and `docs/sizing.md`;
`signoff sim signoff/qbpf.toml BENCH --corner tt` runs one bench while designing.

Tools needed: ngspice (45), the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with the packages in
`requirements.txt`, and `signoff`, the sign-off command. Only a `signoff run` that ends in
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in
`signoff/pending` with its reason.

## Files

| folder | contents |
|---|---|
| `ip/` | one block a file: `gm_in`, `cap_bank`, `neg_gm`, `tail_dac`, `buffer`, `bias`, and the top `qbpf` with its estimated wire loads |
| `devices/` | the inductor's pi-model, which the kit lacks |
| `model/` | the tank relations |
| `sizing/` | the gm/ID table deck and the sizing procedure, which writes `neg_gm`, `tail_dac` and `cap_bank` |
| `benches/` | ngspice decks, one for each figure source, the trim, and two block records that hold no row (`bias` over corners, `tail` current over the supply) |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | tests of the tank relations, the sizing script and the measurements |
| `docs/` | the sizing record, the design review record and design notes |
