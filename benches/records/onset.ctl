* onset search: the lowest Q code whose tank oscillates at bank code onset_fc, by bisection
* between onset_lo (stable, or -1) and onset_hi (oscillating, or 128: none up to 127)
* a trial without half-power points counts as oscillating, as in the trim
* the including deck makes onset_try, onset_trials and onset_unmeasured in the const plot

let onset_trials = 0
let onset_unmeasured = 0
repeat 8
  if onset_hi - onset_lo gt 1
    let onset_try = floor((onset_lo + onset_hi)/2)
    alter vfcode dc = onset_fc
    alter vqcode dc = onset_try
    .include ../trial.ctl
    if trial_ok and trial_stable
      let onset_lo = onset_try
    else
      let onset_hi = onset_try
      if trial_ok eq 0
        let onset_unmeasured = onset_unmeasured + 1
      end
    end
    let onset_trials = onset_trials + 1
  end
end
if onset_hi - onset_lo gt 1
  echo "Error: onset search did not close at fc $&onset_fc"
  quit 1
end
