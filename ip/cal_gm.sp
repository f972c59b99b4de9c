* cal_gm: calibration transconductor, 12 + 5 current-steering units into the tank

.subckt cal_gm calp caln tp tn cal_c cal_e mode nb ncas vdd vss

* enable logic: on = cal_c or cal_e, modeb = not mode, calcb and caleb
xlp1 lx cal_c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlp2 onb cal_e lx vdd sg13_lv_pmos w=1u l=0.13u ng=1
xln1 onb cal_c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xln2 onb cal_e vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xlp3 on onb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xln3 on onb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xlp4 modeb mode vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xln4 modeb mode vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xlp5 calcb cal_c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xln5 calcb cal_c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xlp6 caleb cal_e vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xln6 caleb cal_e vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* steering pair: 0.5 um switches, fully across at 17 uA with a rail-to-rail tone; their
* drains and the dummies' are all that the tank sees of the block
xs1 tp calp cs vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs2 tn caln cs vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* dummies, off, gates crossed: the tone's feedthrough through each switch's gate-drain
* overlap (about 3 uA at 1 um, 30% of the centre's fundamental) is cancelled by the other
* phase through the same overlap, which keeps the 17/12 ratio
xs1d tn calp vdd vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs2d tp caln vdd vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* off: the common source held at vdd, so the pair has no Vgs whatever calp and caln do
xsoff cs on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* local reference: 8 half units of the tail DAC (1.5 um x 3 um on nb, 2.5 uA each); mode = 1 leaves 3 of the 8, which scales every unit by 30/80
xr1 r1 nb vss vss sg13_lv_nmos w=1.5u l=3u ng=1
xrs1 rs1 on r1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xrc1 pg ncas rs1 vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xr2 r2 nb vss vss sg13_lv_nmos w=1.5u l=3u ng=1
xrs2 rs2 on r2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xrc2 pg ncas rs2 vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xr3 r3 nb vss vss sg13_lv_nmos w=1.5u l=3u ng=1
xrs3 rs3 on r3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xrc3 pg ncas rs3 vss sg13_lv_nmos w=0.5u l=0.5u ng=1
* the five cut by mode: a second switch on modeb in each stack
xr4 r4 nb vss vss sg13_lv_nmos w=1.5u l=3u ng=1
xrs4 rs4 on r4 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xrm4 rm4 modeb rs4 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xrc4 pg ncas rm4 vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xr5 r5 nb vss vss sg13_lv_nmos w=1.5u l=3u ng=1
xrs5 rs5 on r5 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xrm5 rm5 modeb rs5 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xrc5 pg ncas rm5 vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xr6 r6 nb vss vss sg13_lv_nmos w=1.5u l=3u ng=1
xrs6 rs6 on r6 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xrm6 rm6 modeb rs6 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xrc6 pg ncas rm6 vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xr7 r7 nb vss vss sg13_lv_nmos w=1.5u l=3u ng=1
xrs7 rs7 on r7 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xrm7 rm7 modeb rs7 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xrc7 pg ncas rm7 vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xr8 r8 nb vss vss sg13_lv_nmos w=1.5u l=3u ng=1
xrs8 rs8 on r8 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xrm8 rm8 modeb rs8 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xrc8 pg ncas rm8 vss sg13_lv_nmos w=0.5u l=0.5u ng=1

* folded into the unit diode by a 1:1 pmos mirror, 20 um x 1 um at 20 uA, Vsg near 0.6 V
xpd pg pg vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xpo ng pg vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xpoff pg on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* unit diode: 20 units, so a unit carries 20/20 = 1 uA (0.375 uA at mode = 1): the tank
* then swings 18 mV differential at the centre at Q 30 and at Q 80 (tt), a quarter of the
* 83 mV at which Q 80 compresses by 1 dB and an eighth of Q 30's 145 mV
xd ng ng vss vss sg13_lv_nmos w=30u l=24u ng=20
* nothing holds ng when the reference is off
xdoff ng onb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* units: mirror 1.5 um x 24 um, 36 um2 in strong inversion (Vov near 0.3 V) for the 17/12
* ratio's matching, its current steered onto the pair's common source or into vdd. A unit
* always conducts: a series switch let the mirror's drain fall to vss when off, and the
* channel charge it returned on turning on lifted ng by 11 mV (9% more current at 17 units)
* for longer than a measurement
* centre units, on cal_c
xu1 u1 ng vss vss sg13_lv_nmos w=1.5u l=24u ng=1
xw1 cs cal_c u1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xv1 vdd calcb u1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xu2 u2 ng vss vss sg13_lv_nmos w=1.5u l=24u ng=1
xw2 cs cal_c u2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xv2 vdd calcb u2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xu3 u3 ng vss vss sg13_lv_nmos w=1.5u l=24u ng=1
xw3 cs cal_c u3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xv3 vdd calcb u3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xu4 u4 ng vss vss sg13_lv_nmos w=1.5u l=24u ng=1
xw4 cs cal_c u4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xv4 vdd calcb u4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xu5 u5 ng vss vss sg13_lv_nmos w=1.5u l=24u ng=1
xw5 cs cal_c u5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xv5 vdd calcb u5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xu6 u6 ng vss vss sg13_lv_nmos w=1.5u l=24u ng=1
xw6 cs cal_c u6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xv6 vdd calcb u6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xu7 u7 ng vss vss sg13_lv_nmos w=1.5u l=24u ng=1
xw7 cs cal_c u7 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xv7 vdd calcb u7 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xu8 u8 ng vss vss sg13_lv_nmos w=1.5u l=24u ng=1
xw8 cs cal_c u8 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xv8 vdd calcb u8 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xu9 u9 ng vss vss sg13_lv_nmos w=1.5u l=24u ng=1
xw9 cs cal_c u9 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xv9 vdd calcb u9 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xu10 u10 ng vss vss sg13_lv_nmos w=1.5u l=24u ng=1
xw10 cs cal_c u10 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xv10 vdd calcb u10 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xu11 u11 ng vss vss sg13_lv_nmos w=1.5u l=24u ng=1
xw11 cs cal_c u11 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xv11 vdd calcb u11 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xu12 u12 ng vss vss sg13_lv_nmos w=1.5u l=24u ng=1
xw12 cs cal_c u12 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xv12 vdd calcb u12 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* edge units, on cal_e
xu13 u13 ng vss vss sg13_lv_nmos w=1.5u l=24u ng=1
xw13 cs cal_e u13 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xv13 vdd caleb u13 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xu14 u14 ng vss vss sg13_lv_nmos w=1.5u l=24u ng=1
xw14 cs cal_e u14 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xv14 vdd caleb u14 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xu15 u15 ng vss vss sg13_lv_nmos w=1.5u l=24u ng=1
xw15 cs cal_e u15 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xv15 vdd caleb u15 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xu16 u16 ng vss vss sg13_lv_nmos w=1.5u l=24u ng=1
xw16 cs cal_e u16 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xv16 vdd caleb u16 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xu17 u17 ng vss vss sg13_lv_nmos w=1.5u l=24u ng=1
xw17 cs cal_e u17 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xv17 vdd caleb u17 vss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends cal_gm
