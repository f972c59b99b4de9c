# Design review record

The plan was reviewed before design work against the specification, the architecture and the
locked rows, and again before the core was drawn. Each finding is carried in the design. The
table names the test or run that shows it fixed, with its figures, or what is still due.

Unless a line says otherwise, a figure here comes from `make signoff` at this record's commit,
which runs `signoff run` on signoff/qbpf.toml and on the three block configurations. Its filter
benches simulate neg_gm, tail_dac and cap_bank from their extraction (capacitance only) and
bias, gm_in and buffer from their schematics with the marked wire loads. signoff prints such
rows "on the schematic", because a part of each bench is schematic.

| id | failing case | severity | fix | shown by | status |
|---|---|---|---|---|---|
| DR1 | vref 0.6 V into a short NMOS diode: Iref collapses at ss_cold | serious | vref 1.0 V through rppd into a long-L diode; DAC and gm_in sized for Iref 20% low | bias record over corners and supplies (below) | fixed: Iref -14.3% to +14.8% at the sign-off corners, independent of vdd; +15.9% at one crossing (listed in signoff/pending) |
| DR2 | uncascoded gm_in loads the tank and moves Q with vdd | serious | common-gate cascode onto the tank; Q over supply budgeted as a sum | q_supply at ss_hot and tt, 1.14 and 1.26 V | fixed: -0.58/+0.35% at ss_hot, -1.12/+0.82% at tt |
| DR3 | procedure sees only the inductor's loss and part of C_par | serious | Rp is every loss at f0, C_par every capacitance with the wire loads and the drawn core | predicted codes, f0 and Q against the ac bench at tt (below) | fixed: same bank code, Q code within one step, f0 within 3.9 MHz |
| DR4 | trim keeps an oscillating code of the same abs(Q) | serious | keep codes whose output phase falls through f0 and whose Q rises with the code | tests/test_benches.py: test_ac_trim_keeps_off_the_unstable_branch, test_ac_same_q_either_side_of_x_1 | fixed |
| DR5 | fault (1) cannot fail model_q | moderate | fault (1) aims at q_enh; the model will read Gm0 from the pair's admittance at f0 | [[fault]] pair_gates_on_drains: Q falls to 4.8 to 5.6 and q_enh fails at every corner | fixed: q_enh fails, and the model's Gm0 turns to a load (DR11's record) |
| DR6 | noise closes only at tt | serious | noise budgeted at ss_hot with the input network | noise at ss_hot, 1.14 V | fixed: 3.42 nV/rtHz (limit 4) with gm_in cut for linearity (DR10) |
| DR7 | function's rejection reads intermodulation and compression | serious | one tone a transient, 20 dB below compression; gain_vs_ac_db printed | function bench at every corner | fixed: reject_db 13.54 to 13.84 dB, gain_vs_ac_db within 0.004 dB, each tone started from the checked operating point (docs/notes.md, Benches) |
| DR8 | gear damps the 2.44 GHz ring | serious | trapezoidal, 4 ps maximum step | tests/test_benches.py: test_step_decays_with_known_q (Q within 2%); the step bench's q_decay against the ac bench's Q | fixed: q_decay 29.18 and 29.57 against the AC Q of 29.26 and 29.61 at ff_cold and ss_cold, 1.2 V (the two corners compared) |
| DR9 | step_decay reads 0 dB on a limit cycle | serious | small step, late window 40 ns or more after the edge | tests/test_benches.py: test_step_grows_on_unstable_tank (decay_db below -10) | fixed |
| DR10 | no linearity lever reaches -20 dBm alone, and the first breaks the DAC's headroom | serious (stretch row) | the procedure chooses pair and DAC step under the headroom, C_par (through the bank's range), Q-step and current budgets; gm_in cut by hand within gain and noise | docs/sizing.md, Linearity; the iip3 bench at tt; every locked row at every corner | done, row still missed: -22.4 dBm at tt (predicted -24.8 dBm); first recorded attempt, see below |
| DR11 | circuit fault (1) is no longer caught once the pair is drawn | serious | the patch changes ip/neg_gm.sp and layout/neg_gm.py together, and its build (`make layout`) redraws the pair | [[fault]] pair_gates_on_drains with the core drawn | fixed: q_enh fails at every corner; the model reads Gm0 -3.39 mS and Q 4.94 at tt under it (below) |
| DR12 | the model as planned cannot make the long records | moderate | the model carries admittances and noise on a frequency grid and the pair's and gm_in's third-order terms from DC sweeps; the pair's between its tail on the DAC and held, weighed by the tail's admittance | the model bench against the iip3 bench at tt; the records | fixed: IIP3 -22.44 dBm from the model at tt against -22.39 dBm from the iip3 bench; the records in docs/records/ |

## Recorded runs

**DR1, bias.** `signoff sim signoff/qbpf.toml bias --corner C --at vdd=1.14,1.26`. Iref and the
bias levels do not move with vdd to within 1 mV (vcmi within 10 mV). The unit margin is a DAC
mirror unit's drain over its Vdsat with its tail held at 0.41 V.

| corner | Iref | against tt | nb | ncas | DAC unit | unit margin |
|---|---|---|---|---|---|---|
| tt | 20.31 uA | 0 | 0.383 V | 0.736 V | 4.91 uA | 96 mV |
| ss_cold | 17.40 uA | -14.3% | 0.424 V | 0.753 V | 4.05 uA | 96 mV |
| ss_hot | 17.85 uA | -12.1% | 0.397 V | 0.742 V | 4.29 uA | 56 mV |
| ff_cold | 23.31 uA | +14.8% | 0.368 V | 0.729 V | 5.67 uA | 137 mV |

The reference now feeds four 3 um x 3 um diode units (the DAC's unit, see docs/notes.md), whose
threshold spreads less than the 1 um units' did: the first cut read -16.6% to +16.1%.

**DR3.** The sizing record predicts at tt bank code 14 with f0 at 2.4414 GHz, C_par 428 fF,
Q0 14.07, and Q 29.8 at Q code 23. The ac bench at tt trims to fc 14 and qc 24 and measures f0
2439.5 MHz (-2.48 MHz) and Q 30.33: the bench finds code 24 nearer Q = 30 than code 23, where the
procedure predicted 29.8.

**DR10, linearity.** The first cut read -27.7 dBm at tt. Two scratch runs on the schematic, each
moving one block, showed that the pair sets IM3 (docs/notes.md, Linearity). The procedure then
searched pair length and DAC step: a DAC of two units a step would let a pair at gm/ID 11 gain
2 to 4 dB, but breaks the Q-step budget of 2 at the cold corners, so it keeps one unit a step
and the narrowest pair the range and headroom allow (16.56 um, gm/ID 16.2). gm_in's width and
sinks were cut to 0.6 (4.92 to 3.21 mS from the pins), which costs 3.7 dB of gain and lifts
noise at ss_hot, 1.14 V to 3.42 nV/rtHz. The iip3 bench reads -22.4 dBm at tt against the
stretch row's -20 dBm, and the row stays printed as missed. This is the first of the three
recorded attempts that a row needs before it may stand as out of reach.

Second attempt: the model's pair deck read a much smaller cubic term with the tail held at AC
ground than on the DAC (docs/notes.md, Model), so a 2 pF MIM from tail to vss was tried in a
scratch copy of the top level (`signoff sim signoff/qbpf.toml iip3 --corner tt`, drawn core
extracted, the MIM as a schematic device): -22.2 dBm against -22.4 dBm. Not adopted, since
0.2 dB does not pay for 1300 um2 of MIM; the row stays missed after two recorded attempts.

**DR11, faults with the core drawn.** pair_gates_on_drains (patch of ip/neg_gm.sp and
layout/neg_gm.py, build `make layout`): Q 4.8 to 5.6 at the four corners, q_enh fails.
bias_rppd_to_vdd: Q moves -7.1% to +8.0% over the supply, q_supply fails. In signoff/neg_gm.toml,
pair_finger_crossed (the drawing alone) fails lvs; the same drawing reads 0.77 to 0.86 mS on the
block's Gm0 row against its 0.93 mS floor.

The model under pair_gates_on_drains: a run outside CI on a clone with the patch applied and
`make layout` rerun, `signoff sim signoff/qbpf.toml model --corner tt,ss_hot` (the drawn core
extracted, the pair's drawing patched too). The trim runs the Q code to its top, and the model
reads the pair as a load:

| corner | codes fc/qc | model Gm0 a side | model Q | transistor Q | q_err_pct |
|---|---|---|---|---|---|
| tt, fault | 16/127 | -3.39 mS | 4.94 | 4.94 | +0.01% |
| ss_hot, fault | 8/127 | -2.92 mS | 5.10 | 5.10 | +0.01% |
| tt, no fault | 14/24 | +1.006 mS | 30.31 | 30.33 | -0.07% |

The first try of that run failed at tt: the model's grid then ran from 2.2 to 2.7 GHz, and a Q of
4.9 puts the half-power points outside it, so the bench stopped with an error. The grid now runs
from 2.0 to 2.9 GHz (docs/notes.md, Model).

**Crossings.** `make crossings` ran the ac bench and the bias and tail records at ff, 85 C and ss,
-40 C and ss, 85 C with bcs passives, and ff, -40 C with wcs passives, at 1.14, 1.2 and 1.26 V
(docs/records/crossings.md). Every row held; Iref reached +15.9% at ff, 85 C, bcs, which stands
in signoff/pending as a budget.
