# Design review record

The plan was reviewed before design work against the specification, the architecture and the
locked rows. Each finding below is carried in the design; the last column names the test or
run that shows it fixed, or what is still due.

| id | failing case | severity | fix | shown by | status |
|---|---|---|---|---|---|
| DR1 | vref 0.6 V into a short NMOS diode: Iref collapses at ss_cold | serious | vref 1.0 V through rppd into a long-L diode; DAC and gm_in sized for Iref 20% low | bias corner run (below) | TBD |
| DR2 | uncascoded gm_in loads the tank and moves Q with vdd | serious | common-gate cascode onto the tank; Q over supply budgeted as a sum | q_supply at ss_hot and tt, 1.14 and 1.26 V | TBD |
| DR3 | procedure sees only the inductor's loss and part of C_par | serious | Rp is every loss at f0, C_par every capacitance with the wire loads | predicted Q0, C_par, C_PC against the ac bench at tt | TBD |
| DR4 | trim keeps an oscillating code of the same abs(Q) | serious | keep codes whose output phase falls through f0 and whose Q rises with the code | tests/cases negative-conductance tank | TBD |
| DR5 | fault (1) cannot fail model_q | moderate | fault (1) aims at q_enh; the model reads Gm0 from the pair's admittance at f0 | the [[fault]] entry failing q_enh | due: faults enter once q_enh is met at every corner |
| DR6 | noise closes only at tt | serious | noise budgeted at ss_hot with the input network | noise at ss_hot, 1.14 V | TBD |
| DR7 | function's rejection reads intermodulation and compression | serious | one tone a transient, 20 dB below compression; gain_vs_ac_db printed | function at every corner | TBD |
| DR8 | gear damps the 2.44 GHz ring | serious | trapezoidal, 4 ps maximum step | tests/cases ideal tank measured by the step method | TBD |
| DR9 | step_decay reads 0 dB on a limit cycle | serious | small step, late window 40 ns or more after the edge | tests/cases negative-conductance tank gives decay_db < 0 | TBD |
