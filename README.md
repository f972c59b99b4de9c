# qbpf: 2.442 GHz Q-enhanced LC bandpass filter

qbpf is a hard IP block for the receive path of a 2.4 GHz ISM radio on IHP SG13G2 at 1.2 V
(1.14 to 1.26 V, -40 to 85 C). It sits between the LNA and the mixer and narrows the band
with a centre-tapped 5 nH LC tank whose own Q with every load (Q0, 12.0 at ss_hot to 18.0 at
ss_cold in the model bench) is lifted to an enhanced Q of 30 by a cross-coupled
negative-resistance pair. A bank code (fc, 5 bits) sets f0 and a Q code (qc, 7
bits) sets the pair's tail current, both chosen at the nominal supply. The tank, the pair and
the tail DAC are sized without simulation by the procedure of "A Q-Enhanced LC Bandpass Filter
using CAIRO+" (sections II and III), carried to SG13G2 with gm/ID tables made in ngspice. The
pair, the tail DAC and the capacitor bank are drawn by a gdstk script from the kit's PCells,
pass the kit's DRC and LVS, and every bench of the filter simulates their extracted capacitance.
A Python model built from each block's own simulation at the corner predicts f0, Q, gain, noise,
IIP3 and compression; it is held to the transistors on Q (model_q below) and makes the records
too long for CI. The datasheet for integrators is [docs/datasheet.md](docs/datasheet.md).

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

Every figure below is from one `make check` run on a clean clone of commit 650aedd, as CI runs
it (`signoff run` on each configuration in `signoff/`; 40 min 25 s, with other simulations
sharing the machine; 30 min 30 s for a360736 alone, with the same figures); the commits after it
change documents and pending rows and add the loop blocks' first netlists, which no
configuration reads yet. The filter's rows
come from signoff/qbpf.toml: the whole filter in ngspice with neg_gm, tail_dac and cap_bank as
their extraction (capacitance only) and bias, gm_in and buffer as schematics with estimated wire
loads; signoff prints such rows "on the schematic", since part of each bench is schematic.
Corners are tt, ss_cold, ss_hot and ff_cold at the supply points each row names, with 20
fixed-seed mismatch samples a corner for ripple. model_q is the model bench
(`benches/model.py`): at each corner it trims the filter as the ac bench does, simulates each
block alone at those codes, and compares the tank relation's Q, Q0/(1 - Gm0 Rp) with every term
from those block simulations, against the Q that the trim measures on the whole filter. The
verdict is SIGNOFF PASS on every configuration; the stretch row iip3, which gates nothing, is
missed, and it stands in `signoff/pending` with the budgets that are not met and the parts of the
start-up tuning loop not yet built.

| row | limit | worst | where | range | status |
|---|---|---|---|---|---|
| function_tt (f0 +/- 200 MHz rejection, transient) | >= 10 dB | 13.71 dB | tt | | met |
| function, every corner | >= 10 dB | 13.59 dB | ff_cold | 13.59 to 13.73 | met |
| f0_error at the best bank code | +/-15 MHz | -3.82 MHz | ss_cold | -3.82 to +3.02 | met |
| q_enh at the best Q code | 27 to 33 | 29.48 | ff_cold | 29.48 to 29.94 | met |
| q_supply, codes fixed, 1.14 to 1.26 V | +/-5% | -1.38% | ff_cold, 1.14 V | -1.38 to +1.06 | met |
| step_decay | >= 0 dB | 88.2 dB | ss_cold, 1.26 V | 88.2 to 91.5 | met |
| f0_supply, codes fixed | +/-8 MHz | -0.11 MHz | ss_cold, 1.14 V | -0.11 to +0.11 | met |
| ripple, 100 MHz on vdd, mismatch | <= -30 dB | -51.4 dB | ss_hot, sample 6 | -77.3 to -51.4 | met |
| gain at f0 | >= 12 dB | 14.21 dB | ss_hot, 1.14 V | 14.21 to 17.62 | met |
| noise at f0 (.noise) | <= 4 nV/rtHz | 3.42 nV/rtHz | ss_hot, 1.14 V | 1.96 to 3.42 | met |
| power | <= 10 mW | 5.21 mW | tt | | met |
| model_q (tank relation against transistors, 1.2 V) | +/-10% | +0.17% | ff_cold | +0.13 to +0.17% | met |
| q80 (stretch) | 68 to 92 | 82.3 | ff_cold | 78.8 to 82.3 | met |
| iip3 (stretch) | >= -20 dBm | -22.5 dBm | tt | | missed |
| qtune_bench (the sequencer's Icarus testbench, failed cases; project's own row) | 0 | 0 | no corner (logic against the codes record's filter) | | met |

The drawn blocks, each from its own kind-analog configuration at tt, ss_hot and ff_cold, on
its extracted layout (cap_bank's on the rc extraction, since its loss row needs the resistance
in series with the tank; neg_gm's and tail_dac's on capacitance):

| block | drc, lvs | area | row | limit | figures | status |
|---|---|---|---|---|---|---|
| neg_gm | clean, match | 80 um2 | Gm0 a side at f0, 133 uA tail | 0.93 to 1.07 mS | 0.955 to 1.057 mS | SIGNOFF PASS |
| tail_dac | clean, match | 5993 um2 | worst step, 10 mismatch samples | <= 0.5 LSB | 0.08 to 0.24 LSB | SIGNOFF PASS |
| cap_bank | clean, match | 9500 um2 | f0 step at the f0 code | <= 15 MHz | 10.3 to 12.5 MHz | SIGNOFF PASS |
| cap_bank | | | loss a side at the f0 code, rc | <= 187.3 uS | 120.0 to 176.2 uS | SIGNOFF PASS |

Trim codes chosen at 1.2 V: fc 14 and qc 23 at tt, fc 7 and qc 8 at ss_cold, fc 6 and qc 45 at
ss_hot, fc 24 and qc 7 at ff_cold. The crossings of the specification's ranges (fast and hot at
low supply, passives against transistors) are recorded in `docs/records/crossings.md`
(`make crossings`): only the ac bench and the bias and tail records ran there, at 1.14, 1.2 and
1.26 V, and f0 error, Q, Q and f0 drift over the supply and gain held their limits. The headroom
of every current source at the slow corners and the crossings is in `docs/records/headroom.md`
(`make headroom`), with the sources under the architecture's 50 mV listed in `signoff/pending`.
The datasheet ([docs/datasheet.md](docs/datasheet.md)) gives the safe trim from the reset code,
the onset codes and the re-trim rule for temperature.

## Use

Two commands do all set-up on a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make` | installs the Python packages, builds the gm/ID tables, runs the sizing procedure, draws the core, runs every bench at tt and prints the results table |
| `make check` | what CI runs (`.ci/run`): set-up, tables and sizing from source, the tests, the drawn core, and `signoff run` on every configuration in `signoff/` |

`make generate` copies the sizing procedure's output into `ip/` and `docs/sizing.md`;
`make layout` draws the core into `build/gds/`; `make crossings` runs the crossings record and
`make headroom` the headroom record at the slow corners and the crossings;
`make records` runs the records too long for CI (about 15 minutes on 4 cores) and writes
`docs/records/` and their plots; `make record-temperature` holds trimmed codes over -40 to 85 C
and finds the onset codes (about 14 minutes on 2 cores); `make record-procedure_q` runs the
filter at the sizing procedure's own codes, which the sizing record reads (after a change that
moves those codes, run it and then `make generate`); `make plots` draws the datasheet's response
and layout plots; `make rtl` reads the tuning loop's sequencer into yosys and runs its Icarus testbench (`make rtl-tables` remakes the testbench's filter tables from the codes record); `signoff sim signoff/qbpf.toml BENCH --corner tt` runs one bench while designing.

Tools needed: ngspice (45), Icarus Verilog (13) and yosys with read_slang for the sequencer, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with the packages in
`requirements.txt` (gdstk among them), KLayout's Python module in `PYTHON_EXE` (default
`/opt/eda/bin/python3`), which makes the kit's PCells, and `signoff`, the sign-off command,
which runs the kit's KLayout DRC, Magic and Netgen for LVS and extraction, and ngspice. Only a
`signoff run` that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item
stands in `signoff/pending` with its reason.

## Files

| folder | contents |
|---|---|
| `ip/` | one block a file: `gm_in`, `cap_bank`, `neg_gm`, `tail_dac`, `buffer`, `bias`, and the top `qbpf` with the estimated wire loads between blocks |
| `devices/` | the inductor's pi-model, which the kit lacks |
| `model/` | the tank relations (`tank.py`), the tank relation at f0 that model_q gates on (`relation.py`), and the admittance grid for the records (`qbpf.py`): each block's admittance, noise and DC sweeps summed on the tank |
| `sizing/` | the gm/ID table deck and the sizing procedure (`size_qbpf.py`: the paper's steps in `procedure.py`, the tables in `tables.py`, the netlists and report in `writers.py`), which writes `neg_gm`, `tail_dac` and `cap_bank` |
| `layout/` | the drawing of the core: `draw_core.py`, one file a block, the kit's layers and PCells in `kit.py` |
| `benches/` | ngspice decks, one for each figure source, the trim, the block benches of the drawn blocks, four records that hold no row (`bias` over corners, `tail` current over the supply, `gm_in` at f0, `headroom` of every current source), the model bench (`model.py` with its block decks in `blocks/`) and the long records (`records/`) |
| `rtl/` | the start-up tuning loop's sequencer (`qtune.sv`) and its testbench (`tb/`: `qtune_tb.sv`, the filter tables `filter_tables.svh` and their generator `filter_tables.py`) |
| `signoff/` | the sign-off configurations (the filter and the three drawn blocks), the locked limits and the open items |
| `tests/` | tests of the tank relations, the sizing script, the measurements, the model and the records, the drawing kit's least-area pass; the planted faults |
| `docs/` | the datasheet, the sizing record, the drawn core (`layout.md`), the design review record, design notes, `records/` (the crossings, headroom, codes, levels, noise, Q = 80, temperature and onset records, and the procedure's Q at its own codes) and `plots/` with the scripts that draw the response and layouts |
