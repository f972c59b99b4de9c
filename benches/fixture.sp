* qbpf testbench fixture: supply, reference, 100 ohm source, code drivers, mixer load
* The deck adds the source vin between node src and ground.

.include ip/qbpf.sp

.csparam vdd={vdd}
.csparam vnom={vnom}

* supply through the grid resistance, reference from the bench
vsup vsup 0 dc {vdd} ac 0
rsup vsup vdd 0.5 noisy=0
vref vref 0 dc {1.0 + 0}

* 100 ohm differential source: v(src) is its open-circuit voltage
esrcp srcp 0 src 0 0.5
esrcn srcn 0 src 0 -0.5
rsrcp srcp inp 50 noisy=0
rsrcn srcn inn 50 noisy=0

* code drivers: the trim sets vfcode and vqcode to whole numbers, and each bit
* is driven at vss or at the supply source's level through 1 kOhm. The bits
* are read half a count above the code, so that a solver's rounding of an
* exact whole number never flips a bit between Newton iterations.
vfcode fcode 0 dc 0
vqcode qcode 0 dc 0
bfhalf fhalf 0 v = v(fcode) + 0.5
bqhalf qhalf 0 v = v(qcode) + 0.5
bfc0 dfc0 0 v = v(vsup)*(floor(v(fhalf)) - 2*floor(v(fhalf)/2))
bfc1 dfc1 0 v = v(vsup)*(floor(v(fhalf)/2) - 2*floor(v(fhalf)/4))
bfc2 dfc2 0 v = v(vsup)*(floor(v(fhalf)/4) - 2*floor(v(fhalf)/8))
bfc3 dfc3 0 v = v(vsup)*(floor(v(fhalf)/8) - 2*floor(v(fhalf)/16))
bfc4 dfc4 0 v = v(vsup)*(floor(v(fhalf)/16) - 2*floor(v(fhalf)/32))
bqc0 dqc0 0 v = v(vsup)*(floor(v(qhalf)) - 2*floor(v(qhalf)/2))
bqc1 dqc1 0 v = v(vsup)*(floor(v(qhalf)/2) - 2*floor(v(qhalf)/4))
bqc2 dqc2 0 v = v(vsup)*(floor(v(qhalf)/4) - 2*floor(v(qhalf)/8))
bqc3 dqc3 0 v = v(vsup)*(floor(v(qhalf)/8) - 2*floor(v(qhalf)/16))
bqc4 dqc4 0 v = v(vsup)*(floor(v(qhalf)/16) - 2*floor(v(qhalf)/32))
bqc5 dqc5 0 v = v(vsup)*(floor(v(qhalf)/32) - 2*floor(v(qhalf)/64))
bqc6 dqc6 0 v = v(vsup)*(floor(v(qhalf)/64) - 2*floor(v(qhalf)/128))
rfc0 dfc0 fc0 1k noisy=0
rfc1 dfc1 fc1 1k noisy=0
rfc2 dfc2 fc2 1k noisy=0
rfc3 dfc3 fc3 1k noisy=0
rfc4 dfc4 fc4 1k noisy=0
rqc0 dqc0 qc0 1k noisy=0
rqc1 dqc1 qc1 1k noisy=0
rqc2 dqc2 qc2 1k noisy=0
rqc3 dqc3 qc3 1k noisy=0
rqc4 dqc4 qc4 1k noisy=0
rqc5 dqc5 qc5 1k noisy=0
rqc6 dqc6 qc6 1k noisy=0

xdut vdd 0 inp inn outp outn vref fc0 fc1 fc2 fc3 fc4 qc0 qc1 qc2 qc3 qc4 qc5 qc6 qbpf

* mixer load: the gates of two transconductors a side
xloadp1 0 outp 0 0 sg13_lv_nmos w=10u l=0.13u ng=5
xloadp2 0 outp 0 0 sg13_lv_nmos w=10u l=0.13u ng=5
xloadn1 0 outn 0 0 sg13_lv_nmos w=10u l=0.13u ng=5
xloadn2 0 outn 0 0 sg13_lv_nmos w=10u l=0.13u ng=5
