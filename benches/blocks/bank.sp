* model block: the capacitor bank alone between tp and tn at the bank code
* benches/model.py puts the corner's models, the cells and .param fc_code in front

vdd vdd 0 dc {vdd}

* tank held at vdd, 1 V differential ac; the ammeters read the current into the block
vdiff d 0 dc 0 ac 1
btp tps 0 v = vdd + 0.5*v(d)
btn tns 0 v = vdd - 0.5*v(d)
rhp tps tph 1 noisy=0
rhn tns tnh 1 noisy=0
vap tph tp dc 0
van tnh tn dc 0

* code bits at vss or vdd
vfc0 fc0 0 dc {vdd*(fc_code - 2*floor(fc_code/2))}
vfc1 fc1 0 dc {vdd*(floor(fc_code/2) - 2*floor(fc_code/4))}
vfc2 fc2 0 dc {vdd*(floor(fc_code/4) - 2*floor(fc_code/8))}
vfc3 fc3 0 dc {vdd*(floor(fc_code/8) - 2*floor(fc_code/16))}
vfc4 fc4 0 dc {vdd*(floor(fc_code/16) - 2*floor(fc_code/32))}

xbank tp tn fc0 fc1 fc2 fc3 fc4 vdd 0 cap_bank

.control
ac lin 901 2.0e9 2.9e9
let y = (i(vap) - i(van))/2/(v(tp) - v(tn))
wrdata bank_y.txt y
.endc

.end
