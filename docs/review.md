# Design review record

The plan was reviewed before design work against the specification, the architecture and the
locked rows. Each finding is carried in the design. The table names the test or run that shows
it fixed, with its figures, or what is still due. Every run below is on the schematic, with the
kit's models through `signoff sim` (it sets the corner's process, passives and temperature).

| id | failing case | severity | fix | shown by | status |
|---|---|---|---|---|---|
| DR1 | vref 0.6 V into a short NMOS diode: Iref collapses at ss_cold | serious | vref 1.0 V through rppd into a long-L diode; DAC and gm_in sized for Iref 20% low | bias bench over corners and supplies (below) | fixed: Iref -16.6% to +16.1%, independent of vdd; the +/-15% aim is missed and listed in signoff/pending |
| DR2 | uncascoded gm_in loads the tank and moves Q with vdd | serious | common-gate cascode onto the tank; Q over supply budgeted as a sum | ac bench at ss_hot and tt, 1.14 and 1.26 V | fixed: q_drift_pct -0.85/+0.60 at ss_hot, -1.29/+0.99 at tt |
| DR3 | procedure sees only the inductor's loss and part of C_par | serious | Rp is every loss at f0, C_par every capacitance with the wire loads | predicted f0 and Q against the ac bench at tt (below) | fixed: same codes, f0 within 2.8 MHz, Q within 0.5% |
| DR4 | trim keeps an oscillating code of the same abs(Q) | serious | keep codes whose output phase falls through f0 and whose Q rises with the code | tests/test_benches.py: test_ac_trim_keeps_off_the_unstable_branch, test_ac_same_q_either_side_of_x_1 | fixed |
| DR5 | fault (1) cannot fail model_q | moderate | fault (1) aims at q_enh; the model will read Gm0 from the pair's admittance at f0 | [[fault]] pair_gates_on_drains: Q falls to 4.9 at tt and q_enh fails | fixed for q_enh; the model is not built yet |
| DR6 | noise closes only at tt | serious | noise budgeted at ss_hot with the input network | noise bench at ss_hot, 1.14 V | fixed: 2.61 nV/rtHz (limit 4) |
| DR7 | function's rejection reads intermodulation and compression | serious | one tone a transient, 20 dB below compression; gain_vs_ac_db printed | function bench at every corner | fixed: reject_db 13.5 to 14.0 dB, gain_vs_ac_db within 0.01 dB |
| DR8 | gear damps the 2.44 GHz ring | serious | trapezoidal, 4 ps maximum step | tests/test_benches.py: test_step_decays_with_known_q (Q within 2%); step bench's q_decay within 0.4% of the AC Q at every corner | fixed |
| DR9 | step_decay reads 0 dB on a limit cycle | serious | small step, late window 40 ns or more after the edge | tests/test_benches.py: test_step_grows_on_unstable_tank (decay_db below -10) | fixed |

## Recorded runs

**DR1, bias.** `signoff sim signoff/qbpf.toml bias --corner C --at vdd=1.14,1.26`. Iref and the
bias levels do not move with vdd to within 1 mV (vcmi within 10 mV).

| corner | Iref | against tt | nb | ncas | DAC unit | unit drain over Vdsat |
|---|---|---|---|---|---|---|
| tt | 19.91 uA | 0 | 0.424 V | 0.721 V | 4.67 uA | 87 mV |
| ss_cold | 16.61 uA | -16.6% | 0.476 V | 0.746 V | 3.70 uA | 94 mV |
| ss_hot | 17.25 uA | -13.4% | 0.445 V | 0.731 V | 4.01 uA | 56 mV |
| ff_cold | 23.13 uA | +16.1% | 0.403 V | 0.711 V | 5.47 uA | 120 mV |

**DR2 and DR6.** `signoff sim signoff/qbpf.toml ac --corner ss_hot` and `... noise --corner
ss_hot` (each at 1.14, 1.2 and 1.26 V): q_drift_pct -0.85 at 1.14 V and +0.60 at 1.26 V; en_nv
2.61, 2.56 and 2.53 nV/rtHz. The tail current alone moves 0.32% over the supply range at ss_hot
(`signoff sim signoff/qbpf.toml tail --corner ss_hot --at vdd=1.14,1.26`).

**DR3.** The sizing record (docs/sizing.md) predicts at tt a bank code of 14 with f0 at
2.4430 GHz, Q0 = 13.96, C_par = 389.6 fF and C_PC = 1303.9 fF a side, and Q = 29.8 at Q code 23.
`signoff sim signoff/qbpf.toml ac --corner tt` trims to the same codes (fc 14, qc 23) and
measures f0 = 2445.8 MHz and Q = 29.94. The 2.8 MHz gap in f0 is 0.23% of the tank's
capacitance.

Not yet run: the crossings of the specification's ranges outside the sign-off corners.
