# Design review record

The plan was reviewed before design work against the specification, the architecture and the
locked rows, again before the core was drawn, and a third time on the landed design with the
plan of the start-up tuning loop. Each finding is carried in the design. The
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
| DR7 | function's rejection reads intermodulation and compression | serious | one tone a transient, 20 dB below compression; gain_vs_ac_db printed | function bench at every corner | fixed: reject_db 13.59 to 13.73 dB, gain_vs_ac_db within 0.004 dB, each tone started from the checked operating point (docs/notes.md, Benches) |
| DR8 | gear damps the 2.44 GHz ring | serious | trapezoidal, 4 ps maximum step | tests/test_benches.py: test_step_decays_with_known_q (Q within 2%); the step bench's q_decay against the ac bench's Q | fixed: q_decay 29.43 and 29.91 against the AC Q of 29.48 and 29.94 at ff_cold and ss_cold, 1.2 V (the two corners compared) |
| DR9 | step_decay reads 0 dB on a limit cycle | serious | small step, late window 40 ns or more after the edge | tests/test_benches.py: test_step_grows_on_unstable_tank (decay_db below -10) | fixed |
| DR10 | no linearity lever reaches -20 dBm alone, and the first breaks the DAC's headroom | serious (stretch row) | the procedure chooses pair and DAC step under the headroom, C_par (through the bank's range), Q-step and current budgets; gm_in cut by hand within gain and noise | docs/sizing.md, Linearity; the iip3 bench at tt; every locked row at every corner | done, row still missed: -22.4 dBm at tt (predicted -24.8 dBm); first recorded attempt, see below |
| DR11 | circuit fault (1) is no longer caught once the pair is drawn | serious | the patch changes ip/neg_gm.sp and layout/neg_gm.py together, and its build (`make layout`) redraws the pair | [[fault]] pair_gates_on_drains with the core drawn | fixed: q_enh fails at every corner; the model reads Gm0 -3.39 mS and Q 4.94 at tt under it (below) |
| DR12 | the model as planned cannot make the long records | moderate | the model carries admittances and noise on a frequency grid and the pair's and gm_in's third-order terms from DC sweeps; the pair's between its tail on the DAC and held, weighed by the tail's admittance | the model bench against the iip3 bench at tt; the records | fixed: IIP3 -22.62 dBm from the model's admittance grid at tt against -22.50 dBm from the iip3 bench; the records in docs/records/ |
| DR13 | the bank's single vias add loss that a capacitance-only extraction cannot see: 439 uS a side at tt's f0 code on rc against 110 uS | serious | via bars on the switch spines, plate tabs over TopVia1 arrays, the switches re-sized by the procedure with the drawn path counted; cap_bank extracts rc with a loss row | cap_bank's loss row on rc (signoff/cap_bank.toml), the Q codes against the DAC's top in docs/sizing.md | fixed: 137.7, 119.4 and 175.5 uS a side at tt, ss_hot and ff_cold against 187.3 uS; the Q = 80 code at ss_hot with Iref 20% low is predicted at 87 of 127; the procedure's own share at ff_cold's f0 code and at code 31 stays over 10% (signoff/pending) |
| DR14 | the model re-solved the circuit instead of holding the tank relation to the transistors | serious | model_q gates on Q0/(1 - Gm0 Rp) with every term from block simulations at the relation's own f0, printed; the grid's Q printed beside it | model_q at every corner; tests/test_model.py (Gm0 x 1.1 moves q_err by 11.1%, x 2 and x 0.5 leave +/-10%, a swapped sign reads -66.7%) | fixed: q_err +0.13 to +0.17% at the four corners at 1.2 V, +0.12 to +0.19% at 1.14 and 1.26 V (printed); Q0 12.0 to 18.0, Gm0 Rp 0.40 to 0.60, every term printed by the model bench |
| DR15 | the published trim started at qc 64 and 32, which oscillate at three corners, and said nothing about temperature | serious | qc = 0 is the reset code; fc found there, Q raised from below, an oscillating trial counts as too high; a temperature record gives the re-trim rule; the onset codes tabled | docs/datasheet.md, Trimming; `make record-temperature` (docs/records/temperature.md) | fixed: Q 13.1 to 21.8 at qc 0, onset codes 35 to 99 with the Q = 30 codes 28 to 54 below them; re-trim after 7 C; the wait after an oscillating trial is not shown by a run (datasheet, Trimming) |
| DR16 | the loop's "nearer code" compared amplitudes across bank codes | serious | the tank's own peak found by the edge balance on a tone offset word | the RTL bench's landed f0, tune_fp | in part: the RTL bench (signoff sim signoff/qbpf.toml qtune, logic against the codes record) lands f0 within 5.9 MHz at every corner in both modes with the nearer peak kept; tune_fp not built (signoff/pending) |
| DR17 | the Q 80 mode could not land within 15% | serious | tones centred on f_p; cal_gm's unit current scaled by 30/80 | tune_q in the Q 80 mode, the RTL bench in both modes | in part: the RTL bench lands Q 78.5 to 82.1 in the Q 80 mode at every corner; tune_q not built |
| DR18 | one stored sample cannot weigh both edges | moderate | centring on f_p makes one edge enough | tune_q at every corner | open: tune_q not built; the RTL bench decides Q on the high edge alone |
| DR19 | the loop's Q budget left out the approximation's last step and the tank's noise | serious | Q_aim half a Q step above the target; the tank's noise in the decision budget; a seeded-noise record | the RTL bench's landed Q, the noise record | in part: the RTL bench lands Q 29.47 to 30.45 (Q_aim 30.50) with the decision noise at the budget, and within the windows over 20 seed sets; the noise record not built |
| DR20 | the loop time left out the synthesizer's settling | moderate | tone_ready into qtune, shared tones, the loop time in retunes plus clocks | the RTL bench's retune and cycle counts | in part: the RTL bench counts 59 to 80 retunes and 884 to 1299 clocks of measurement, over the 60 and 400 budgeted (signoff/pending, budget_loop_time) |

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

**DR3.** The sizing record predicts at tt bank code 14 with f0 at 2.4413 GHz, C_par 446 fF,
Q0 13.88, and Q 30.1 at Q code 24. The ac bench at tt trims to fc 14 and qc 23 and measures f0
2441.5 MHz (-0.55 MHz) and Q 29.88: the bench finds code 23 nearer Q = 30 than code 24, where the
procedure predicted 30.1 (the filter reads 30.7 there, docs/sizing.md).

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

**DR11, faults with the core drawn.** The figures of this paragraph and its table are from the
run that closed DR11, before the bank's re-size and the model on the tank relation; DR14 below
has the fault under the relation on the present design. pair_gates_on_drains (patch of ip/neg_gm.sp and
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

**Third round, lesser findings.** The tail wire between tail_dac and neg_gm has its load again
(4 fF) and the tank rail between neg_gm and cap_bank is marked (3 fF a side) in ip/qbpf.sp. The
headroom of every current source is a record (`make headroom`, docs/records/headroom.md): at
ss_cold, 1.14 V every source keeps 62 mV or more; at ss_hot, 1.14 V gm_in's sink keeps 21 mV and
the vcmi PMOS 28 mV, and at the ss_hot crossing with bcs passives the DAC mirror keeps 43 to
45 mV, all listed in signoff/pending. The step bench's late window read the output's settling,
not the solver's floor: each window's ring now comes from a fit of the tone with a quadratic
drift, and ss_hot, 1.14 V reads 89.5 dB where it read 80.2 (docs/notes.md, Benches;
tests/test_benches.py, test_decay_under_slow_settling). The README and datasheet say that only the
ac bench and the bias and tail records ran at the crossings, and give Q0 from the model bench.

**DR13, the bank on rc.** Before the via bars the bank's loss row read 439.3, 409.7 and 461.9 uS
on rc at tt, ss_hot and ff_cold. With the bank itself on rc in a scratch copy of the filter's
configuration, the re-sized bank trims to qc 24 at tt and 47 at ss_hot, and the Q = 80 code at
ss_hot is 79, where the review had found 64 and 99 (docs/layout.md, cap_bank). neg_gm on rc
reads Gm0 0.4% lower, and the DAC's worst step on rc moves by 0.003 LSB or less.

**DR14, the model under fault (1).** With pair_gates_on_drains applied in a scratch clone and the
core redrawn (`make layout`, then `signoff sim signoff/qbpf.toml model --corner tt` and `--corner
ss_hot`), the trim runs the Q code to its top and the relation reads the pair as a load:

| corner | codes fc/qc | Gm0 a side | gm - gds printed beside it | relation's Q | transistors' Q | q_err_pct |
|---|---|---|---|---|---|---|
| tt, fault | 17/127 | -3.420 mS | 3.013 mS | 4.91 | 4.93 | -0.41% |
| ss_hot, fault | 9/127 | -2.955 mS | 2.581 mS | 5.06 | 5.08 | -0.51% |
| tt, no fault | 14/23 | +0.992 mS | 0.993 mS | 29.92 | 29.88 | +0.15% |

The printed gm - gds keeps its sign under the fault, so the check of eq. 4 beside Gm0 shows it;
q_enh catches the fault, not model_q, since the relation follows the transistors.
