* buffer: source followers from the tank to the mixer gates

.subckt buffer tp tn outp outn nbuf vdd vss

* followers: 24 um gives -1.6 dB into the mixer load, mostly body effect;
* a wider device adds input capacitance and no gain
xm1 vdd tp outp vss sg13_lv_nmos w=24u l=0.13u ng=12
xm2 vdd tn outn vss sg13_lv_nmos w=24u l=0.13u ng=12

* sinks: 40 fingers of the nbuf reference, about 0.9 mA each; 0.5 um keeps
* the output capacitance near 15 fF
xm3 outp nbuf vss vss sg13_lv_nmos w=40u l=0.5u ng=40
xm4 outn nbuf vss vss sg13_lv_nmos w=40u l=0.5u ng=40

.ends buffer
