* model block: the cross-coupled pair alone between tp and tn, on the tail DAC at the
* Q code and the bias block
* benches/model.py puts the corner's models, the cells and .param qc_code in front

vdd vdd 0 dc {vdd}
vref vref 0 dc 1.0

* tank held at vdd through 1 ohm each side (noiseless, so that .noise reads the pair's
* short-circuit current), 1 V differential ac, swept in dc
vdiff d 0 dc 0 ac 1
btp tps 0 v = vdd + 0.5*v(d)
btn tns 0 v = vdd - 0.5*v(d)
rhp tps tph 1 noisy=0
rhn tns tnh 1 noisy=0
vap tph tp dc 0
van tnh tn dc 0

vqc0 qc0 0 dc {vdd*(qc_code - 2*floor(qc_code/2))}
vqc1 qc1 0 dc {vdd*(floor(qc_code/2) - 2*floor(qc_code/4))}
vqc2 qc2 0 dc {vdd*(floor(qc_code/4) - 2*floor(qc_code/8))}
vqc3 qc3 0 dc {vdd*(floor(qc_code/8) - 2*floor(qc_code/16))}
vqc4 qc4 0 dc {vdd*(floor(qc_code/16) - 2*floor(qc_code/32))}
vqc5 qc5 0 dc {vdd*(floor(qc_code/32) - 2*floor(qc_code/64))}
vqc6 qc6 0 dc {vdd*(floor(qc_code/64) - 2*floor(qc_code/128))}

xbias vref ngm ncg nb ncas nbuf vcmi vdd 0 bias
xdac tail qc0 qc1 qc2 qc3 qc4 qc5 qc6 nb ncas vdd 0 tail_dac
xneg tp tn tail 0 neg_gm

* the same pair with its tail held at the DAC copy's DC voltage (set after the op), swept
* with it: at 2 f0 the tail's capacitance holds it part of the way
btph tpsh 0 v = vdd + 0.5*v(d)
btnh tnsh 0 v = vdd - 0.5*v(d)
vaph tpsh tpx dc 0
vanh tnsh tnx dc 0
vtailh tailx 0 dc 0.6
xnegh tpx tnx tailx 0 neg_gm

* the tail node's admittance, the pair's own with the DAC's and the wiring's, tp and tn at vdd:
* 1 A ac into it
vtpt tpt 0 dc {vdd}
vtnt tnt 0 dc {vdd}
xbiast vref ngmt ncgt nbt ncast nbuft vcmit vdd 0 bias
xdact tailt qc0 qc1 qc2 qc3 qc4 qc5 qc6 nbt ncast vdd 0 tail_dac
xnegt tpt tnt tailt 0 neg_gm
itail 0 tailt dc 0 ac 1

.control
op
let tail_ua = (i(vap) + i(van))*1e6
let tail_v = v(tail)
* gm and gds of xneg's transistor on tp, summed over its fingers: benches/model.py adds a line
* for each finger that the cells' neg_gm holds after these
let gm_one = 0
let gds_one = 0
print tail_ua > pair_op.txt
print tail_v >> pair_op.txt
print gm_one >> pair_op.txt
print gds_one >> pair_op.txt
alter vtailh dc = $&tail_v
ac dec 20 1e6 1e10
let ytail = 1/v(tailt)
wrdata pair_tail.txt ytail
ac lin 901 2.0e9 2.9e9
let y = (i(vap) - i(van))/2/(v(tp) - v(tn))
wrdata pair_y.txt y
noise v(tp, tn) vdiff lin 901 2.0e9 2.9e9
* the spectrum: the plot before the integrated noise
setplot previous
wrdata pair_noise.txt onoise_spectrum
* the differential current against the differential voltage, the tail on its DAC and held
dc vdiff -0.3 0.3 0.005
let id = (i(vap) - i(van))/2
let idh = (i(vaph) - i(vanh))/2
wrdata pair_dc.txt id idh
.endc

.end
