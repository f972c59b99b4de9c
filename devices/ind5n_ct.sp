* ind5n_ct: centre-tapped 5 nH differential spiral, lumped pi-model
* The kit has no inductor model. Q0 = 15 at 2.442 GHz and 27 C between tp and tn.
* Series branch: Ls = 5 nH differential (two coupled halves), Rs = 4.383 ohm
* (TopMetal2, TC1 3800 ppm/K). Substrate branch at each port: Csub = 80 fF,
* Rsub = 177 ohm. Differential pi-model: Ls 5 nH, Rs 4.383, Csub 40 fF, Rsub 354.

.subckt ind5n_ct tp tn ct sub
* halves: 2 Lh (1 + k) = 5 nH
lhp tp mp 1.5625n
lhn mn tn 1.5625n
khalf lhp lhn 0.6
* series loss, TopMetal2 tempco
rsp mp ct 2.1915 tc1=3.8e-3
rsn mn ct 2.1915 tc1=3.8e-3
* substrate branch
csp tp bp 80f
rbp bp sub 177
csn tn bn 80f
rbn bn sub 177
.ends ind5n_ct
