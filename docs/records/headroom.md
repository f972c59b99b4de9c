# Headroom of the current sources

The architecture asks every current source to sit at least 50 mV above its saturation voltage
at ss_cold, 1.14 V. This record measures that margin for every current source of the filter, and
the input pair, at the Q = 30 and Q = 80 codes, at both slow corners and at the four crossings
of docs/records/crossings.md, all at 1.14 V. The saturation voltage is the transistor model's own
(vdss), as the bias record takes it for the DAC unit.

Command: `make headroom`, which runs `signoff sim docs/records/crossings.toml headroom --corner
ss_cold,ss_hot,ff_hot_bcs,ss_cold_bcs,ss_hot_bcs,ff_cold_wcs --at vdd=1.14 --schematic`
(benches/headroom.sp). The bench trims the filter for Q = 30 and then for Q = 80 at 1.2 V, moves
the supply to 1.14 V with the codes held, and reads each device's operating point. It runs on
the schematic because it reads device operating points by name. The capacitance extraction of
the drawn core adds no DC path, so the operating point at equal codes is the same, but the
trimmed codes can differ by one step from the sign-off run's.

Margins in mV at 1.14 V. Where the Q = 30 and Q = 80 codes give figures more than 1.5 mV apart,
both are shown (Q = 30 / Q = 80). The DAC columns are its always-on base stack, which every set
bit repeats. The bias columns are the PMOS outputs to ngm, vcmi and nbuf and the NMOS mirror
under the reference cascode.

| corner | qc, Q = 30 / 80 | gm_in sink | gm_in pair | gm_in cascode | DAC mirror | DAC cascode | bias ngm | bias vcmi | bias nbuf | bias mirror | buffer sink |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 9 / 30 | 62 | 77 | 503 | 99 / 97 | 181 / 141 | 557 | 62 | 430 | 106 | 185 |
| ss_hot | 47 / 80 | 21 | 60 | 422 | 62 / 60 | 90 / 56 | 554 | 28 | 383 | 74 | 142 |
| ff_hot_bcs | 38 / 62 | 26 | 56 | 333 | 103 / 102 | 112 / 80 | 614 | 59 | 434 | 116 | 167 |
| ss_cold_bcs | 8 / 25 | 48 | 58 | 508 | 85 / 84 | 176 / 139 | 541 | 46 | 406 | 94 | 156 |
| ss_hot_bcs | 41 / 69 | 3 | 43 | 428 | 45 / 43 | 86 / 52 | 534 | 13 | 353 | 58 | 108 |
| ff_cold_wcs | 8 / 27 | 87 | 90 | 410 | 158 / 156 | 209 / 167 | 638 | 99 | 514 | 166 | 241 |

At ss_cold, the condition the architecture states the rule for, every source holds at least
62 mV (gm_in's sink and the vcmi output). At ss_hot, 1.14 V two do not: gm_in's sink keeps
21 mV and the bias PMOS that sets vcmi 28 mV. Both hang from vcmi (the sink's drain is vcmi less
the input pair's VGS, and the PMOS's drain is vcmi), so moving vcmi only trades one against the
other; together they are 51 mV short at ss_hot. The vcmi PMOS runs in weak inversion, where its
saturation voltage cannot fall further, so the mend would be a lower VGS of the input pair (a
wider pair with more degeneration, to hold gm_in's transconductance, within the input
capacitance budget). The locked rows hold at ss_hot, 1.14 V, and the sign-off run's gain there is
0.3 dB under its 1.2 V figure, so neither device has left saturation.

The crossings move Iref up with the bcs resistors. At ss_hot with bcs passives gm_in's sink keeps
3 mV, the vcmi PMOS 13 mV, the input pair 43 mV and the DAC mirror 43 to 45 mV. At ff, 85 C
gm_in's sink keeps 26 mV, and at ss, -40 C with bcs passives the sink and the vcmi PMOS keep 48
and 46 mV. These shortfalls are listed in signoff/pending.
