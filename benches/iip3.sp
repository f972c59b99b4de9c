* qbpf iip3: two tones in band, IM3 from the output's spectrum

.include fixture.sp
vin src tone dc 0 ac 1
* tones from DC nodes, so that the trim's vectors set them at full precision
btone tone 0 v = v(tone_amp)*(sin(2*pi*v(tone_one)*time) + sin(2*pi*v(tone_two)*time))
vtoneamp tone_amp 0 dc 0
vtoneone tone_one 0 dc 1e9
vtonetwo tone_two 0 dc 1e9

* trapezoidal: gear damps a 2.44 GHz ring numerically
.option method=trap reltol=1e-4

.control
save v(outp) v(outn) v(inp) v(inn)
let q_target = 30
.include trim.ctl

* 2 mV peak a tone (-53 dBm available), in the 3:1 range: 1.5 and 3 mV agree within 0.2 dB at tt
let tone_v = 2e-3
let window_start = 40e-9

* tones at f0 -/+ 1/(2 T) with T near 50 ns, so that the window T holds whole cycles of both
* tones and both IM3 lines
let cycles = floor(f0_sup*50e-9)
let window = (cycles + 0.5)/f0_sup
let f_one = cycles/window
let f_two = (cycles + 1)/window
let window_stop = window_start + window
print f_one > iip3_facts.txt
print f_two >> iip3_facts.txt
print tone_v >> iip3_facts.txt
print window_start >> iip3_facts.txt
print window_stop >> iip3_facts.txt

alter vtoneamp dc = tone_v
alter vtoneone dc = f_one
alter vtonetwo dc = f_two
* the run goes past the window, since $& hands tran only 6 digits
let run_stop = window_stop + 0.2e-9
tran 4p $&run_stop 0 4p
let out = v(outp) - v(outn)
wrdata iip3.txt out

print fc_code
print qc_code
.endc

.end
