* model block: the buffer alone, its input held at vdd, into the fixture's mixer load
* benches/model.py puts the corner's models, the cells and .param wire_out in front

vdd vdd 0 dc {vdd}
vref vref 0 dc 1.0

* tank held at vdd through 1 ohm each side (noiseless), 1 V differential ac
vdiff d 0 dc 0 ac 1
btp tps 0 v = vdd + 0.5*v(d)
btn tns 0 v = vdd - 0.5*v(d)
rhp tps tph 1 noisy=0
rhn tns tnh 1 noisy=0
vap tph tp dc 0
van tnh tn dc 0

xbias vref ngm ncg nb ncas nbuf vcmi vdd 0 bias
xbuf tp tn outp outn nbuf vdd 0 buffer

* the outputs' marked wire loads and the mixer load, as in the fixture
cwop outp 0 {wire_out}
cwon outn 0 {wire_out}
xloadp1 0 outp 0 0 sg13_lv_nmos w=10u l=0.13u ng=5
xloadp2 0 outp 0 0 sg13_lv_nmos w=10u l=0.13u ng=5
xloadn1 0 outn 0 0 sg13_lv_nmos w=10u l=0.13u ng=5
xloadn2 0 outn 0 0 sg13_lv_nmos w=10u l=0.13u ng=5

.control
ac lin 901 2.0e9 2.9e9
let y = (i(vap) - i(van))/2/(v(tp) - v(tn))
let gain = (v(outp) - v(outn))/(v(tp) - v(tn))
wrdata buffer_ac.txt y gain
noise v(outp, outn) vdiff lin 901 2.0e9 2.9e9
* the spectrum: the plot before the integrated noise
setplot previous
wrdata buffer_noise.txt onoise_spectrum
.endc

.end
