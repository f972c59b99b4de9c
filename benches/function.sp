* qbpf function: one tone a transient at f0 and f0 +/- 200 MHz; rejection and transient gain

.include fixture.sp
vin src tone dc 0 ac 1
* tone from DC nodes, so that the trim's vectors set it at full precision
btone tone 0 v = v(tone_amp)*sin(2*pi*v(tone_freq)*time)
vtoneamp tone_amp 0 dc 0
vtonefreq tone_freq 0 dc 1e9

* trapezoidal: gear damps a 2.44 GHz ring numerically
.option method=trap reltol=1e-4

.control
save v(outp) v(outn) v(inp) v(inn)
let q_target = 30
.include trim.ctl

* 0.7 mV peak a tone (-62 dBm available): the 1 dB compression lies near -37 dBm at tt
let tone_v = 0.7e-3
let tone_settle = 40e-9
let tone_stop = tone_settle + 9.5e-9
let f_center = f0_sup
let f_low = f_center - 200e6
let f_high = f_center + 200e6
print tone_settle > function_facts.txt
print gain_sup >> function_facts.txt
print f_center >> function_facts.txt
print f_low >> function_facts.txt
print f_high >> function_facts.txt

* the operating point at the trimmed codes. A transient started right after another one can
* converge on a false operating point, so each tone starts from a reset circuit with the codes
* set again, and must start where this one lies.
op
let out_op = v(outp)
set out_dc = "$&out_op"
destroy all

foreach tone center low high
  reset
  setplot const
  alter vfcode dc = fc_code
  alter vqcode dc = qc_code
  alter vtoneamp dc = tone_v
  alter vtonefreq dc = f_$tone
  tran 4p $&tone_stop 0 4p
  let out_start = v(outp)[0]
  if abs(out_start - $out_dc) gt 1e-3
    echo "Error: the $tone tone's transient starts with outp at $&out_start V, not at the operating point's $out_dc V"
    quit 1
  end
  let out = v(outp) - v(outn)
  let into = v(inp) - v(inn)
  wrdata tone_{$tone}.txt out into
  destroy all
end

print fc_code
print qc_code
.endc

.end
