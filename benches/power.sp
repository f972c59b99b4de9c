* qbpf power: idle supply and reference power at the Q = 30 codes

.include fixture.sp
vin src 0 dc 0 ac 1

.option method=trap reltol=1e-4

.control
save v(outp) v(outn) v(inp) v(inn) v(vdd) v(vref) i(vsup) i(vref)
let q_target = 30
.include trim.ctl

* idle currents from a transient, not the operating point, averaged over its second half
tran 4p 6n 0 4p
linearize v(vdd) v(vref) i(vsup) i(vref)
let n = length(time)
let tail = floor(n/2)
let supply = -v(vdd)*i(vsup)
let reference = -v(vref)*i(vref)
let p_mw = 1e3*(mean(supply[tail, n - 1]) + mean(reference[tail, n - 1]))
print fc_code
print qc_code
print p_mw
.endc

.end
