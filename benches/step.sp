* qbpf step: the ring after a small input step decays, with the Q that the decay implies

.include fixture.sp
* 10 mV differential step: the ring starts near 2 mV, far from the pair's limit cycle
vin src 0 dc 0 ac 1 pulse(0 10m 1n 20p 20p 1 2)

* trapezoidal: gear damps a 2.44 GHz ring numerically
.option method=trap reltol=1e-4

.control
save v(outp) v(outn) v(inp) v(inn)
let q_target = 30
.include trim.ctl

* windows at the edge, 10 ns and 40 ns later, 8 cycles each
let step_edge = 1.02e-9
let step_stop = step_edge + 40e-9 + 8/f0_sup + 0.2e-9
tran 4p $&step_stop 0 4p
let ring = v(outp) - v(outn)
wrdata step.txt ring
print f0_sup > step_facts.txt
print step_edge >> step_facts.txt
print fc_code
print qc_code
print q_sup
.endc

.end
