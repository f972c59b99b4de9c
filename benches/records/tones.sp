* records: two tones in band at one level, the filter at its trimmed codes: the iip3 bench
* (benches/iip3.sp) with the codes from the filter block's trim and the level from the front
* benches/records/levels.py puts the corner's models, the cells and .csparam fc_trim, qc_trim,
* f0_trim (the filter block's trim at this corner) and tone_v (V peak a tone, open circuit) in
* front, and runs this deck once a level: a second transient in one ngspice session started
* from a false operating point (docs/records/levels.md)

.include ../fixture.sp
vin src tone dc 0 ac 1
* tones from DC nodes, so that alter sets them at full precision
btone tone 0 v = v(tone_amp)*(sin(2*pi*v(tone_one)*time) + sin(2*pi*v(tone_two)*time))
vtoneamp tone_amp 0 dc 0
vtoneone tone_one 0 dc 1e9
vtonetwo tone_two 0 dc 1e9

* trapezoidal: gear damps a 2.44 GHz ring numerically
.option method=trap reltol=1e-4

.control
save v(outp) v(outn) v(inp) v(inn) v(src) v(xdut.tp) v(xdut.tn)
setplot const
alter vfcode dc = fc_trim
alter vqcode dc = qc_trim

* as the iip3 bench: tones at f0 -/+ 1/(2 T), T near 50 ns, the window T after 40 ns holding
* whole cycles of both tones and both IM3 lines
let window_start = 40e-9
let cycles = floor(f0_trim*50e-9)
let window = (cycles + 0.5)/f0_trim
let f_one = cycles/window
let f_two = (cycles + 1)/window
let window_stop = window_start + window
let run_stop = window_stop + 0.2e-9
print f_one > tones_facts.txt
print f_two >> tones_facts.txt
print window_start >> tones_facts.txt
print window_stop >> tones_facts.txt
print tone_v >> tones_facts.txt
alter vtoneone dc = f_one
alter vtonetwo dc = f_two

* small-signal gain from the source's open circuit to the outputs at each tone, a row each
* (ac lin 2 between the two gives one point)
ac lin 1 $&f_one $&f_one
let hsrc = (v(outp) - v(outn))/v(src)
wrdata tones_ac.txt hsrc
destroy all
setplot const
set appendwrite
ac lin 1 $&f_two $&f_two
let hsrc = (v(outp) - v(outn))/v(src)
wrdata tones_ac.txt hsrc
unset appendwrite
destroy all
setplot const

alter vtoneamp dc = tone_v
tran 4p $&run_stop 0 4p
let out = v(outp) - v(outn)
wrdata tones.txt out
* the tank's common mode at the start: an operating point off vdd voids the run
let tank_start = (v(xdut.tp)[0] + v(xdut.tn)[0])/2
let supply = const.vdd
print tank_start >> tones_facts.txt
print supply >> tones_facts.txt
.endc

.end
