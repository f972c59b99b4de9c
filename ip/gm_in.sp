* gm_in: degenerated input transconductor, cascoded onto the tank

.subckt gm_in inp inn tp tn vcmi ngm ncg vdd vss

* coupling, bottom plate on the pin so its parasitic loads the source, not the gate
* 1.5 pF against about 35 fF at the gate: 0.2 dB of division
xccp gp inp cap_cmim w=32u l=32u
xccn gn inn cap_cmim w=32u l=32u

* gate bias from vcmi: 19 kOhm adds under 0.1 nV/rtHz referred to a 50 Ohm side
xrbp gp vcmi vss rppd w=0.5u l=38u b=0
xrbn gn vcmi vss rppd w=0.5u l=38u b=0

* pair: shortest L for gm per fF. 24 um sets 3.2 mS from the pins at tt: the
* tank's swing, and so IM3 in the pair, falls with it dB for dB, and gain and
* noise at ss_hot, 1.14 V keep 2 dB and 0.5 nV/rtHz of margin
xm1 dp gp sp vss sg13_lv_nmos w=24u l=0.13u ng=12
xm2 dn gn sn vss sg13_lv_nmos w=24u l=0.13u ng=12

* degeneration between the sources, no DC current: 14 Ohm a side
* bootstraps part of Cgs and linearises the pair a little
xrdeg sp sn vss rppd w=10u l=0.8u b=0

* sinks: 77 fingers of the ngm reference (2.5 um x 0.5 um), 1.05 mA a side,
* the pair's current density kept so that the vcmi replica still holds;
* Vdsat near 0.16 V so the pair keeps its headroom at 1.14 V
xm3 sp ngm vss vss sg13_lv_nmos w=192.5u l=0.5u ng=77
xm4 sn ngm vss vss sg13_lv_nmos w=192.5u l=0.5u ng=77

* cascodes: L 0.2 um gives Vgs 0.6 V with little capacitance on the pair
* drain, which sets the output conductance at f0; scaled with the pair
xm5 tn ncg dp vss sg13_lv_nmos w=48u l=0.2u ng=24
xm6 tp ncg dn vss sg13_lv_nmos w=48u l=0.2u ng=24

.ends gm_in
