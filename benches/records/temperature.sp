* records: Q, f0 and the onset code over temperature, the codes of a trim held
* Q at every hold temperature, the onset code at every onset temperature, into temperature_rows.txt
* benches/records/temperature.py puts the corner's models and the cells in front

.include ../fixture.sp
vin src 0 dc 0 ac 1

.control
save v(outp) v(outn) v(inp) v(inn) vref#branch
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
let hold_fc = 0
let hold_qc = 0
let hold_iref = 0
let hold_ok = 0
let hold_stable = 0
let hold_f0 = 0
let hold_q = 0
let onset_here = 0
let header_iref = 0

* Iref at the header's temperature, before any option temp
op
let header_iref = -i(vref)
echo "header_iref $&header_iref" > temperature_rows.txt
destroy all

foreach trim_temp 27 -40 85
  option temp = $trim_temp
  let q_target = 30
  .include ../trim.ctl
  let hold_fc = fc_code
  let hold_qc = qc_code
  echo "trimmed $trim_temp fc $&fc_code qc $&qc_code f0 $&f0_sup q $&q_sup" >> temperature_rows.txt

  foreach hold_temp -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70 75 80 85
    option temp = $hold_temp
    op
    let hold_iref = -i(vref)
    destroy all

    alter vfcode dc = hold_fc
    alter vqcode dc = hold_qc
    .include ../trial.ctl
    let hold_ok = trial_ok
    let hold_stable = trial_stable
    let hold_f0 = trial_f0
    let hold_q = trial_q

    * the onset search at some hold temperatures, bracketed by the held code
    let onset_here = 0
    foreach onset_temp -40 -15 10 27 50 85
      if $hold_temp eq $onset_temp
        let onset_here = 1
      end
    end
    let onset_fc = hold_fc
    let onset_lo = -1
    let onset_hi = 128
    let onset_trials = 0
    let onset_unmeasured = 0
    if onset_here
      if hold_ok and hold_stable
        let onset_lo = hold_qc
      else
        let onset_hi = hold_qc
      end
      .include onset.ctl
    else
      let onset_hi = -1
    end
    echo "held $trim_temp $hold_temp fc $&hold_fc qc $&hold_qc valid $&hold_ok stable $&hold_stable f0 $&hold_f0 q $&hold_q iref $&hold_iref onset $&onset_hi trials $&onset_trials unmeasured $&onset_unmeasured" >> temperature_rows.txt
  end
end
.endc

.end
