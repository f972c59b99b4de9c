* records: the onset code at the Q = 30 and Q = 80 trims, Q at the reset code, and the trims
* again as on silicon (the bank search at the reset code, then at the code found), into
* onset_rows.txt
* benches/records/onset_codes.py puts the corner's models and the cells in front

.include ../fixture.sp
vin src 0 dc 0 ac 1

.control
save v(outp) v(outn) v(inp) v(inn)
setplot const

* trial and onset results, kept in the const plot
let trial_ok = 0
let trial_stable = 0
let trial_f0 = 0
let trial_q = 0
let trial_gain = 0
let trial_lo = 0
let trial_hi = 0
let inside = 0
let onset_fc = 0
let onset_lo = -1
let onset_hi = 128
let onset_try = 0
let onset_trials = 0
let onset_unmeasured = 0
let trim_fc = 0
let trim_qc = 0
let trim_start_qc = 0

echo "* onset.sp" > onset_rows.txt
foreach target 30 80
  let q_target = $target
  .include ../trim.ctl
  let trim_fc = fc_code
  let trim_qc = qc_code
  echo "trimmed $target fc $&fc_code qc $&qc_code f0 $&f0_sup q $&q_sup" >> onset_rows.txt

  * the reset code at the trim's bank code
  alter vfcode dc = trim_fc
  alter vqcode dc = 0
  .include ../trial.ctl
  echo "reset $target fc $&trim_fc valid $&trial_ok stable $&trial_stable f0 $&trial_f0 q $&trial_q" >> onset_rows.txt

  * the onset search, bracketed by the trimmed code, which the trim found stable
  let onset_fc = trim_fc
  let onset_lo = trim_qc
  let onset_hi = 128
  .include onset.ctl
  echo "onset $target fc $&trim_fc onset $&onset_hi trials $&onset_trials unmeasured $&onset_unmeasured" >> onset_rows.txt

  * the trim for silicon: the bank search at the reset code, then once more at the code found
  set trim_from_code
  let trim_start_qc = 0
  .include ../trim.ctl
  echo "from_reset $target fc $&fc_code qc $&qc_code f0 $&f0_sup q $&q_sup" >> onset_rows.txt
  let trim_start_qc = qc_code
  .include ../trim.ctl
  unset trim_from_code
  echo "second_pass $target fc $&fc_code qc $&qc_code f0 $&f0_sup q $&q_sup" >> onset_rows.txt
end
.endc

.end
