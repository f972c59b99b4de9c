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

RESULTS_TABLE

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
| `benches/` | ngspice decks, one for each figure source, and the trim |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | tests of the tank relations, the sizing script and the measurements |
| `docs/` | the sizing record, the design review record and design notes |
