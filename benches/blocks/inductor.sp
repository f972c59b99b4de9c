* model block: the inductor alone between tp and tn, centre tap on vdd
* benches/model.py puts the corner's models, the cells and the codes in front

vdd vdd 0 dc {vdd}

* tank held at vdd, 1 V differential ac; the ammeters read the current into the block
vdiff d 0 dc 0 ac 1
btp tps 0 v = vdd + 0.5*v(d)
btn tns 0 v = vdd - 0.5*v(d)
rhp tps tph 1 noisy=0
rhn tns tnh 1 noisy=0
vap tph tp dc 0
van tnh tn dc 0

xind tp tn vdd 0 ind5n_ct

.control
ac lin 901 2.0e9 2.9e9
let y = (i(vap) - i(van))/2/(v(tp) - v(tn))
wrdata inductor_y.txt y
.endc

.end
