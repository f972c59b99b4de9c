* qbpf ac: f0, Q and gain at the trimmed codes, and their drift over the supply

.include fixture.sp
vin src 0 dc 0 ac 1

.control
save v(outp) v(outn) v(inp) v(inn)
let q_target = 30
.include trim.ctl

let f0_err_mhz = (f0_nom - f0_target)/1e6
let q = q_nom
let q_drift_pct = 100*(q_sup/q_nom - 1)
let f0_drift_mhz = (f0_sup - f0_nom)/1e6
let gain_db = gain_sup
print fc_code
print qc_code
print f0_err_mhz
print q
print q_drift_pct
print f0_drift_mhz
print gain_db
.endc

.end
