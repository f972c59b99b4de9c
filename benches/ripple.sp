* qbpf ripple: differential output over a 100 MHz ripple on the supply pin

.include fixture.sp
vin src 0 dc 0 ac 1

.control
save v(outp) v(outn) v(inp) v(inn) v(vdd)
let q_target = 30
.include trim.ctl

alter @vin[acmag] = 0
alter @vsup[acmag] = 1
ac lin 1 100e6 100e6
let psr_db = db((v(outp) - v(outn))/v(vdd))
print fc_code
print qc_code
print psr_db
.endc

.end
