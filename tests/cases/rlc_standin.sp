* Ideal qbpf stand-in: a transconductor into a parallel RLC tank. The bank code adds
* capacitance, the Q code, the supply and a fixed offset add negative conductance
* (x = Gm0 Rp), so Q = Q0/(1 - x) and the tank turns unstable past x = 1.

* defaults: Q0 = 12 and f0 = 2.4408 GHz at bank code 14, x = 0.589 at Q code 26
.param rlc_gm = 4m
.param rlc_sign = 1
.param rlc_cubic = 0
.param rlc_l = 5n
.param rlc_r0 = 920.6
.param rlc_c0 = 0.742p
.param rlc_cunit = 7.74f
.param rlc_xcode = {1.45/64}
.param rlc_xfixed = 0
.param rlc_xsupply = 0
.param rlc_gsupply = 0

.subckt qbpf vdd vss inp inn outp outn vref fc0 fc1 fc2 fc3 fc4 qc0 qc1 qc2 qc3 qc4 qc5 qc6

* codes, each bit read at half the supply
bfc nfc vss v = u(v(fc0,vss) - 0.5*v(vdd,vss)) + 2*u(v(fc1,vss) - 0.5*v(vdd,vss))
+ + 4*u(v(fc2,vss) - 0.5*v(vdd,vss)) + 8*u(v(fc3,vss) - 0.5*v(vdd,vss))
+ + 16*u(v(fc4,vss) - 0.5*v(vdd,vss))
bqc nqc vss v = u(v(qc0,vss) - 0.5*v(vdd,vss)) + 2*u(v(qc1,vss) - 0.5*v(vdd,vss))
+ + 4*u(v(qc2,vss) - 0.5*v(vdd,vss)) + 8*u(v(qc3,vss) - 0.5*v(vdd,vss))
+ + 16*u(v(qc4,vss) - 0.5*v(vdd,vss)) + 32*u(v(qc5,vss) - 0.5*v(vdd,vss))
+ + 64*u(v(qc6,vss) - 0.5*v(vdd,vss))

* input transconductor, rlc_sign = -1 inverts the path
bin vss t i = rlc_sign*rlc_gm*(v(inp,inn) - rlc_cubic*v(inp,inn)*v(inp,inn)*v(inp,inn))

* tank: loss resistor (the only noise), fixed and switched capacitance
ltank t vss {rlc_l}
rtank t vss {rlc_r0}
ctank t vss {rlc_c0}
cbank t nbank {32*rlc_cunit}
bbank nbank vss v = v(t,vss)*(1 - v(nfc,vss)/32)

* negative conductance x/rtank
bneg t vss i = -(rlc_xfixed + rlc_xcode*v(nqc,vss) + rlc_xsupply*(v(vdd,vss) - vnom))*v(t,vss)/rlc_r0

* supply to tank coupling, for the ripple bench
gsupply vss t vdd vss {rlc_gsupply}

* outputs, differential v(t)
eoutp outp vss t vss 0.5
eoutn outn vss t vss -0.5

* supply and reference currents: 1.44 mW and 1 mW
rsupply vdd vss 1k noisy=0
rref vref vss 1k noisy=0

.ends qbpf
