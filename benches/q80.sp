* qbpf q80: the trim aimed at Q = 80, Q at vnom

.include fixture.sp
vin src 0 dc 0 ac 1

.control
save v(outp) v(outn) v(inp) v(inn)
let q_target = 80
.include trim.ctl

let q = q_nom
print fc_code
print qc_code
print q
.endc

.end
