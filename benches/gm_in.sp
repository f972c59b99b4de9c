* gm_in at f0: transconductance from the pins and output admittance a side, tank held at vdd
vsup vdd 0 {vdd}
vref vref 0 {1.0 + 0}
xbias vref ngm ncg nb ncas nbuf vcmi vdd 0 bias

* pins driven differentially with no source resistance; tank nodes on vdd
* through 0 V sources whose currents are the outputs
vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac -0.5
vtp vdd tpo dc 0 ac 0
vtn vdd tno dc 0 ac 0
xgm inp inn tpo tno vcmi ngm ncg vdd 0 gm_in

.control
ac lin 1 2.442e9 2.442e9
* current into tp (out of vtp) against the pins' differential voltage
let idiff = (i(vtp) - i(vtn))/2
let gm_ms = abs(real(idiff))*1e3
let gm_phase_deg = 180/pi*cph(idiff)
echo "gm_ms = $&gm_ms"
echo "gm_phase_deg = $&gm_phase_deg"
alter vinp ac = 0
alter vinn ac = 0
alter vtp ac = 0.5
alter vtn ac = -0.5
ac lin 1 2.442e9 2.442e9
* a side against the virtual ground; i(vtp) flows into gm_in
let yside = i(vtp)/v(tpo)
let gout_us = real(yside)*1e6
let cout_ff = imag(yside)/(2*pi*2.442e9)*1e15
echo "gout_us = $&gout_us"
echo "cout_ff = $&cout_ff"
op
let igm_ma = (i(vtp) + i(vtn))*1e3
echo "igm_ma = $&igm_ma"
.endc
.end
