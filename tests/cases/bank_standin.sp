* Ideal cap_bank stand-in for the step bench: on each side a fixed capacitor, a lossy branch
* (bank_r in series with bank_cl) and bank_cu for each count of the code, so the loss a side at
* 2.442 GHz is w^2 cl^2 r / (1 + (w cl r)^2) whatever the code, and f0 falls with the code.

.param bank_c0 = 1.3p
.param bank_cl = 0.1p
.param bank_r = 10
.param bank_cu = 8f

.subckt cap_bank tp tn fc0 fc1 fc2 fc3 fc4 vdd vss
* code, each bit read at half the supply
bcode ncode vss v = u(v(fc0,vss) - 0.5*v(vdd,vss)) + 2*u(v(fc1,vss) - 0.5*v(vdd,vss))
+ + 4*u(v(fc2,vss) - 0.5*v(vdd,vss)) + 8*u(v(fc3,vss) - 0.5*v(vdd,vss))
+ + 16*u(v(fc4,vss) - 0.5*v(vdd,vss))
cp0 tp vss {bank_c0}
cn0 tn vss {bank_c0}
rpl tp lp {bank_r}
cpl lp vss {bank_cl}
rnl tn ln {bank_r}
cnl ln vss {bank_cl}
* bank_cu a count: 32 cu through a source that follows the side by (1 - code/32)
cpu tp pu {32*bank_cu}
bpu pu vss v = v(tp,vss)*(1 - v(ncode,vss)/32)
cnu tn nu {32*bank_cu}
bnu nu vss v = v(tn,vss)*(1 - v(ncode,vss)/32)
.ends cap_bank
