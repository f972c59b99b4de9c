* qbpf: 2.442 GHz Q-enhanced LC bandpass filter, top level

.subckt qbpf vdd vss inp inn outp outn vref fc0 fc1 fc2 fc3 fc4 qc0 qc1 qc2 qc3 qc4 qc5 qc6

* blocks
xbias vref ngm ncg nb ncas nbuf vcmi vdd vss bias
xgm inp inn tp tn vcmi ngm ncg vdd vss gm_in
xbank tp tn fc0 fc1 fc2 fc3 fc4 vdd vss cap_bank
xneg tp tn tail vss neg_gm
xdac tail qc0 qc1 qc2 qc3 qc4 qc5 qc6 nb ncas vdd vss tail_dac
xbuf tp tn outp outn nbuf vdd vss buffer

* inductor, centre tap on vdd, substrate on vss
xind tp tn vdd vss ind5n_ct

* estimated wire loads between blocks; neg_gm, tail_dac and cap_bank are drawn,
* and their extraction carries their own
* tank rail, inductor ports to the core: 150 um TopMetal1 a side at 0.1 fF/um
cw_ind_p tp vss 15f
cw_ind_n tn vss 15f
* tank rail between neg_gm and cap_bank, 30 um TopMetal1 a side at 0.1 fF/um
cw_rail_p tp vss 3f
cw_rail_n tn vss 3f
* tail wire from tail_dac to the pair's sources, 30 um Metal2 at 0.12 fF/um
cw_dac_tail tail vss 4f
* gm_in: cascode drains to the tank rail, 40 um Metal4 a side at 0.12 fF/um
cw_gm_p tp vss 5f
cw_gm_n tn vss 5f
* buffer: tank to follower gates, 40 um Metal4 a side at 0.12 fF/um
cw_buf_in_p tp vss 5f
cw_buf_in_n tn vss 5f
* buffer: outputs to the mixer, 100 um Metal4 a side at 0.1 fF/um
cw_buf_out_p outp vss 10f
cw_buf_out_n outn vss 10f
* gm_in: input pins to the coupling capacitors, 50 um Metal4 a side at 0.1 fF/um
cw_gm_in_p inp vss 5f
cw_gm_in_n inn vss 5f
* gm_in: coupling MIM bottom plate (Metal5) on the pin, 1000 um2 at about 0.01 fF/um2
cw_gm_mim_p inp vss 10f
cw_gm_mim_n inn vss 10f

.ends qbpf
