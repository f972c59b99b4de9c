* one AC trial of the trim at the codes set: trial_ok, trial_stable, trial_f0, trial_q
* (negative where the phase rises through f0) and trial_gain
* the including deck sets the codes and makes trial_ok, trial_stable, trial_f0, trial_q,
* trial_gain, trial_lo, trial_hi and inside in the const plot, where they outlive destroy all

* coarse sweep: peak and a rough half-power width
let trial_ok = 0
let trial_stable = 0
let trial_q = 0
let trial_gain = 0
ac lin 57 1.8e9 3.2e9
let hmag = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
let freq = real(frequency)
let n = length(hmag)
let top = vecmax(hmag)
let ipeak = 0
let k = 0
while k lt n
  if hmag[k] eq top
    let ipeak = k
  end
  let k = k + 1
end
let trial_f0 = freq[ipeak]
let khigh = ipeak
while (khigh lt n - 1) and (hmag[khigh] gt top/sqrt(2))
  let khigh = khigh + 1
end
let klow = ipeak
while (klow gt 0) and (hmag[klow] gt top/sqrt(2))
  let klow = klow - 1
end
let step = freq[1] - freq[0]
let half = freq[khigh] - freq[ipeak]
if freq[ipeak] - freq[klow] gt half
  let half = freq[ipeak] - freq[klow]
end
let trial_lo = freq[ipeak] - half - step
let trial_hi = freq[ipeak] + half + step
let inside = (ipeak gt 0) and (ipeak lt n - 1)
destroy all

* fine sweep: parabolic peak in dB, half-power points interpolated in dB
if inside
  ac lin 41 $&trial_lo $&trial_hi
  let h = (v(outp) - v(outn))/(v(inp) - v(inn))
  let y = db(h)
  let freq = real(frequency)
  let n = length(y)
  let step = freq[1] - freq[0]
  let top = vecmax(y)
  let ipeak = 0
  let k = 0
  while k lt n
    if y[k] eq top
      let ipeak = k
    end
    let k = k + 1
  end
  if (ipeak gt 0) and (ipeak lt n - 1)
    let y0 = y[ipeak - 1]
    let y1 = y[ipeak]
    let y2 = y[ipeak + 1]
    let p = 0.5*(y0 - y2)/(y0 - 2*y1 + y2)
    let trial_f0 = freq[ipeak] + p*step
    let trial_gain = y1 - 0.25*(y0 - y2)*p
    let edge = trial_gain - 10*log10(2)
    let khigh = ipeak
    while (khigh lt n - 1) and (y[khigh] ge edge)
      let khigh = khigh + 1
    end
    let klow = ipeak
    while (klow gt 0) and (y[klow] ge edge)
      let klow = klow - 1
    end
    if (y[khigh] lt edge) and (y[klow] lt edge)
      let fhigh = freq[khigh - 1] + (edge - y[khigh - 1])/(y[khigh] - y[khigh - 1])*step
      let flow = freq[klow] + (edge - y[klow])/(y[klow + 1] - y[klow])*step
      let trial_ok = 1
      * the phase falls through f0 only where the net conductance is positive,
      * whatever the sign of the path
      let trial_stable = imag(h[khigh]/h[klow]) lt 0
      let trial_q = trial_f0/(fhigh - flow)
      if trial_stable eq 0
        let trial_q = -trial_q
      end
    end
  end
  destroy all
end
