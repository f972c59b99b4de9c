* qbpf noise: differential input-referred noise at f0, against the source's open-circuit voltage

.include fixture.sp
vin src 0 dc 0 ac 1

.control
let q_target = 30
.include trim.ctl

* the source, supply and code resistors are noiseless: only the IP's own noise counts
noise v(outp, outn) vin lin 1 $&f0_sup $&f0_sup
let en_nv = mean(inoise_spectrum)*1e9
print fc_code
print qc_code
print en_nv
.endc

.end
