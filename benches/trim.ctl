* qbpf trim: codes at vnom by successive approximation, then the AC figures at vdd

setplot const
let f0_target = 2.442e9

* bank code adds capacitance, so f0 falls as the code rises
let fc_code = 0
* a low-mid Q code for the first bank search; a deck that sets trim_from_code starts it at
* its own stable code trim_start_qc instead, as the datasheet's procedure for silicon does
let qc_code = 32
if $?trim_from_code
  let qc_code = trim_start_qc
end

* one AC measurement
let trial_ok = 0
let trial_stable = 0
let trial_f0 = 0
let trial_q = 0
let trial_gain = 0
let trial_lo = 0
let trial_hi = 0
let inside = 0

* successive approximation: phase 1 bank, 2 Q, 3 bank, 4 at vdd, 5 done
let sar_phase = 1
let sar_bit = 4
let sar_code = 0
let sar_try = 0
let sar_pass = 0
let sar_decide = 0
let sar_take_refused = 0

* last code kept and last code refused, which is always the kept one plus 1
let kept_set = 0
let kept_code = 0
let kept_ok = 0
let kept_stable = 0
let kept_f0 = 0
let kept_q = 0
let kept_gain = 0
let refused_set = 0
let refused_code = 0
let refused_ok = 0
let refused_stable = 0
let refused_f0 = 0
let refused_q = 0
let refused_gain = 0

* results at vnom, then at vdd with the codes fixed; Q is negative where the
* phase rises through f0
let f0_nom = 0
let q_nom = 0
let gain_nom = 0
let f0_sup = 0
let q_sup = 0
let gain_sup = 0

alter vsup dc = vnom

repeat 24
  if sar_phase lt 5

    * codes under trial
    if sar_phase eq 4
      alter vsup dc = vdd
    else
      if sar_bit ge 0
        let sar_try = sar_code + 2^sar_bit
      else
        let sar_try = 0
      end
      if sar_phase eq 2
        let qc_code = sar_try
      else
        let fc_code = sar_try
      end
    end
    alter vfcode dc = fc_code
    alter vqcode dc = qc_code

    .include trial.ctl
    echo "trim phase $&sar_phase fc $&fc_code qc $&qc_code valid $&trial_ok f0 $&trial_f0 q $&trial_q"

    if sar_phase eq 4
      if trial_ok eq 0
        echo "Error: no half-power points at vdd"
        quit 1
      end
      let f0_sup = trial_f0
      let q_sup = trial_q
      let gain_sup = trial_gain
      let sar_phase = 5
    else

      * keep or refuse the trial bit; an unstable or unmeasured Q counts as too high
      let sar_decide = 0
      if sar_bit ge 0
        if sar_phase eq 2
          let sar_pass = trial_ok and trial_stable and (trial_q lt q_target)
        else
          let sar_pass = trial_f0 gt f0_target
        end
        if sar_pass
          let sar_code = sar_try
          let kept_set = 1
          let kept_code = sar_try
          let kept_ok = trial_ok
          let kept_stable = trial_stable
          let kept_f0 = trial_f0
          let kept_q = trial_q
          let kept_gain = trial_gain
        else
          let refused_set = 1
          let refused_code = sar_try
          let refused_ok = trial_ok
          let refused_stable = trial_stable
          let refused_f0 = trial_f0
          let refused_q = trial_q
          let refused_gain = trial_gain
        end
        let sar_bit = sar_bit - 1
        let sar_decide = (sar_bit lt 0) and kept_set
      else
        * every bit refused: code 0 was never tried
        let kept_set = 1
        let kept_code = 0
        let kept_ok = trial_ok
        let kept_stable = trial_stable
        let kept_f0 = trial_f0
        let kept_q = trial_q
        let kept_gain = trial_gain
        let sar_decide = 1
      end

      * nearest of the two codes either side of the target
      if sar_decide
        let sar_take_refused = 0
        if sar_phase eq 2
          if kept_ok and kept_stable
            if refused_set and refused_ok and refused_stable and (refused_q gt kept_q)
              let sar_take_refused = abs(refused_q - q_target) lt abs(kept_q - q_target)
            end
          else
            echo "Error: trim found no Q code with a stable tank"
            quit 1
          end
        else
          if refused_set and refused_ok
            let sar_take_refused = (kept_ok eq 0) or (abs(refused_f0 - f0_target) lt abs(kept_f0 - f0_target))
          end
          if (kept_ok eq 0) and (sar_take_refused eq 0)
            echo "Error: trim found no bank code with a measurable peak"
            quit 1
          end
        end
        if sar_take_refused
          let sar_code = refused_code
          let f0_nom = refused_f0
          let q_nom = refused_q
          let gain_nom = refused_gain
        else
          let sar_code = kept_code
          let f0_nom = kept_f0
          let q_nom = kept_q
          let gain_nom = kept_gain
        end
        if sar_phase eq 2
          let qc_code = sar_code
        else
          let fc_code = sar_code
        end
        if (sar_phase eq 3) and (q_nom le 0)
          echo "Error: trim ended on an unstable tank"
          quit 1
        end
        let sar_phase = sar_phase + 1
        let sar_bit = 4
        if sar_phase eq 2
          let sar_bit = 6
        end
        let sar_code = 0
        let kept_set = 0
        let refused_set = 0
      end
    end
  end
end

if sar_phase ne 5
  echo "Error: trim did not finish"
  quit 1
end
