* model block: gm_in alone, on the bias block, its outputs held at vdd
* benches/model.py puts the corner's models, the cells and .param wire_pin in front
* Three copies, each on its own bias block: (a) driven from the 100 ohm source, for its
* transconductance, the pins' division and its noise; (b) driven at its outputs, for its
* output admittance; (c) gates forced and swept in dc, for its cubic term.

vdd vdd 0 dc {vdd}
vref vref 0 dc 1.0

* (a) the fixture's source: 100 ohm differential, noiseless; the pins' marked wire loads
vsrc src 0 dc 0 ac 1
esrcp srcp 0 src 0 0.5
esrcn srcn 0 src 0 -0.5
rsrcp srcp inpa 50 noisy=0
rsrcn srcn inna 50 noisy=0
cwpa inpa 0 {wire_pin}
cwna inna 0 {wire_pin}
vtpa tpha 0 dc {vdd}
vtna tnha 0 dc {vdd}
rhpa tpha tpa 1 noisy=0
rhna tnha tna 1 noisy=0
xbiasa vref ngma ncga nba ncasa nbufa vcmia vdd 0 bias
xgma inpa inna tpa tna vcmia ngma ncga vdd 0 gm_in

* (b) source at rest, outputs driven 1 V differential
rsrcpb inpb 0 50 noisy=0
rsrcnb innb 0 50 noisy=0
cwpb inpb 0 {wire_pin}
cwnb innb 0 {wire_pin}
vdiffb db 0 dc 0 ac 1
btpb tpsb 0 v = vdd + 0.5*v(db)
btnb tnsb 0 v = vdd - 0.5*v(db)
vapb tpsb tpb dc 0
vanb tnsb tnb dc 0
xbiasb vref ngmb ncgb nbb ncasb nbufb vcmib vdd 0 bias
xgmb inpb innb tpb tnb vcmib ngmb ncgb vdd 0 gm_in

* (c) gates forced about the bias block's vcmi, outputs held at vdd
vdiffc dc 0 dc 0
bgpc xgmc.gp 0 v = v(vcmic) + 0.5*v(dc)
bgnc xgmc.gn 0 v = v(vcmic) - 0.5*v(dc)
vapc tpc_h tpc dc 0
vanc tnc_h tnc dc 0
vtpc tpc_h 0 dc {vdd}
vtnc tnc_h 0 dc {vdd}
xbiasc vref ngmc ncgc nbc ncasc nbufc vcmic vdd 0 bias
xgmc inpc innc tpc tnc vcmic ngmc ncgc vdd 0 gm_in
rinpc inpc 0 1g
rinnc innc 0 1g

.control
ac lin 901 2.0e9 2.9e9
* current into the tank per volt between the pins, pins per source volt, output admittance
let gm = (i(vtpa) - i(vtna))/2/(v(inpa) - v(inna))
let pins = v(inpa) - v(inna)
let yout = (i(vapb) - i(vanb))/2/(v(tpb) - v(tnb))
wrdata gm_in_ac.txt gm pins yout
noise v(tpa, tna) vsrc lin 901 2.0e9 2.9e9
* the spectrum: the plot before the integrated noise
setplot previous
wrdata gm_in_noise.txt onoise_spectrum
* current into the tank against the gates' differential voltage
dc vdiffc -0.3 0.3 0.005
let iout = (i(vanc) - i(vapc))/2
wrdata gm_in_dc.txt iout
.endc

.end
