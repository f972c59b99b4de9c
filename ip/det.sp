* det: amplitude detector on the tank, a rectifying pair against a reference device

.subckt det tp tn det det_en nb vdd vss

* rectifier: the pair on tp and tn and the reference on vdd (the tank's DC level) share one
* tail, so the pair's rectified current comes out of the reference; 6 um a side at 25 uA sits
* in moderate inversion, where the rectified current per unit of noise is largest, with a
* small gate on the tank
xm1 vdd tp s vss sg13_lv_nmos w=6u l=0.13u ng=3
xm2 vdd tn s vss sg13_lv_nmos w=6u l=0.13u ng=3
* twice the pair's width at its current: equal gm, so half the rectified current reaches det
xm3 det vdd s vss sg13_lv_nmos w=12u l=0.13u ng=6

* load and averaging: 5 kOhm drops 0.22 V at 44 uA; with 5 pF here about 24 ns, and about
* 29 ns while the comparator's 1 pF samples
xrl vdd det vss rppd w=1u l=19u b=0
xcl det vdd cap_cmim w=57.7u l=57.7u

* tail: 20 of the tail DAC's units on nb, 100 uA, switched by det_en
xt ts nb vss vss sg13_lv_nmos w=60u l=3u ng=20
xte s det_en ts vss sg13_lv_nmos w=6u l=0.13u ng=3
* off: the common source held at vdd, so the pair has no Vgs and draws nothing
xtoff s det_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

.ends det
