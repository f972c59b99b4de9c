* cells netlist case: neg_gm as extracted, fingers of both transistors either way round, dummies
.subckt other tp tn tail vss
X0 tp tn tail vss sg13_lv_nmos w=1u l=0.13u
.ends other

* neg_gm, extracted by Magic
.subckt neg_gm tp tn tail vss
X0 tail tp tn vss sg13_lv_nmos ad=0.2622p pd=1.76u as=0.2622p ps=1.76u w=1.38u l=0.13u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.4692p pd=3.44u as=24.7592p ps=91.04u w=1.38u l=0.13u pre_layout=0
X7 tp tn tail vss sg13_lv_nmos ad=0.2622p pd=1.76u as=0.2622p ps=1.76u w=1.38u l=0.13u pre_layout=0
X9 tail tn tp vss sg13_lv_nmos ad=0.2622p pd=1.76u as=0.2622p
+ ps=1.76u w=1.38u l=0.13u pre_layout=0
X19 tn tp tail vss sg13_lv_nmos ad=0.2622p pd=1.76u as=0.2622p ps=1.76u w=1.38u l=0.13u pre_layout=0
Cw3 tn tp 3.47809e-15
.ends

.subckt tail_dac tail qc0 qc1 qc2 qc3 qc4 qc5 qc6 nb ncas vdd vss
X1 tp tn tail vss sg13_lv_nmos w=1u l=0.13u
.ends tail_dac
