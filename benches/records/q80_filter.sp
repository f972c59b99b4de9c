* records: the whole filter trimmed to Q = 80 as the q80 bench trims it (benches/q80.sp), then
* its response on the block decks' grid: the filter block (benches/blocks/filter.sp) at the
* Q = 80 codes, without its noise
* benches/records/q80_model.py puts the corner's models, the cells and the grid's .csparam
* lines in front

.include ../fixture.sp
vin src 0 dc 0 ac 1

.control
save v(outp) v(outn) v(inp) v(inn) v(src)
let q_target = 80
.include ../trim.ctl

* the trim's figures at vdd, as the filter block prints them, and its Q at vnom (the q80 bench's)
let f0_trim = f0_sup
let q_trim = q_sup
let q_nom_trim = q_nom
print fc_code > filter_facts.txt
print qc_code >> filter_facts.txt
print f0_trim >> filter_facts.txt
print q_trim >> filter_facts.txt
print q_nom_trim >> filter_facts.txt

ac lin $&grid_points $&grid_start $&grid_stop
let h = (v(outp) - v(outn))/(v(inp) - v(inn))
let hsrc = (v(outp) - v(outn))/v(src)
wrdata filter_ac.txt h hsrc
.endc

.end
