* model block: the whole filter, trimmed as the ac bench trims it, then its response on the
* model's grid and its noise at f0: the transistors' side of the model's comparison
* benches/model.py puts the corner's models and the cells in front

.include ../fixture.sp
vin src 0 dc 0 ac 1

.control
let q_target = 30
.include ../trim.ctl

let f0_trim = f0_sup
let q_trim = q_sup
let gain_trim = gain_sup
print fc_code > filter_facts.txt
print qc_code >> filter_facts.txt
print f0_trim >> filter_facts.txt
print q_trim >> filter_facts.txt
print gain_trim >> filter_facts.txt

ac lin 901 2.0e9 2.9e9
let h = (v(outp) - v(outn))/(v(inp) - v(inn))
let hsrc = (v(outp) - v(outn))/v(src)
wrdata filter_ac.txt h hsrc
destroy all

noise v(outp, outn) vin lin 1 $&f0_sup $&f0_sup
let en_nv = mean(inoise_spectrum)*1e9
print en_nv >> filter_facts.txt
.endc

.end
