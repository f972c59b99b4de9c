* gm_in: degenerated input transconductor, cascoded onto the tank

.subckt gm_in inp inn tp tn vcmi ngm ncg vdd vss

* coupling, bottom plate on the pin so its parasitic loads the source, not the gate
* 1.5 pF against about 55 fF at the gate: 0.3 dB of division
xccp gp inp cap_cmim w=32u l=32u
xccn gn inn cap_cmim w=32u l=32u

* gate bias from vcmi: 19 kOhm adds under 0.1 nV/rtHz referred to a 50 Ohm side
xrbp gp vcmi vss rppd w=0.5u l=38u b=0
xrbn gn vcmi vss rppd w=0.5u l=38u b=0

* pair: shortest L for gm per fF; 40 um keeps the input near 58 fF
xm1 dp gp sp vss sg13_lv_nmos w=40u l=0.13u ng=20
xm2 dn gn sn vss sg13_lv_nmos w=40u l=0.13u ng=20

* degeneration between the sources, no DC current: 14 Ohm a side
* lifts gm_eff to 8.4 mS at ss_hot and bootstraps part of Cgs
xrdeg sp sn vss rppd w=10u l=0.8u b=0

* sinks: 128 fingers of the ngm reference (2.5 um x 0.5 um), 1.75 mA a side;
* the width keeps Vdsat near 0.16 V so the pair keeps its headroom at 1.14 V
xm3 sp ngm vss vss sg13_lv_nmos w=320u l=0.5u ng=128
xm4 sn ngm vss vss sg13_lv_nmos w=320u l=0.5u ng=128

* cascodes: L 0.2 um gives Vgs 0.6 V with little capacitance on the pair
* drain, which sets the output conductance at f0
xm5 tn ncg dp vss sg13_lv_nmos w=80u l=0.2u ng=40
xm6 tp ncg dn vss sg13_lv_nmos w=80u l=0.2u ng=40

.ends gm_in
