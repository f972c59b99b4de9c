* cap_bank f0 step and loss at the f0 code: the bank alone in a bench tank, every code at the corner
* Tank: Lp = 5.016 nH differential (docs/sizing.md, eq. 1), two ideal halves about a centre
* tap on vdd as in the filter. The rest of the tank's capacitance is C_par less what the drawn
* bank brings itself, its switches and resistors (198.0 fF) and its rails, tabs and bridges (37.4 fF):
* 445.2 - 198.0 - 37.4 = 209.8 fF a side (docs/sizing.md, tank at tt). f0 of a code is where
* the imaginary part of the tank's differential admittance crosses zero. The bench's inductors and
* capacitors are ideal, so the real part of that admittance is the bank's own: twice it is the
* bank's conductance a side, read at 2.442 GHz at the code nearest it.

vsup vdd 0 {vdd}
lp tp vdd 2.508n
ln vdd tn 2.508n
cbp tp 0 209.8f
cbn tn 0 209.8f
* 1 A differential test current: v(tp) - v(tn) is the tank's differential impedance
itest tn tp dc 0 ac 1

* code bits at vss or at vdd from one code source, read half a count above the code so that
* a solver's rounding of a whole number never flips a bit
vcode code 0 dc 0
bhalf half 0 v = v(code) + 0.5
bfc0 fc0 0 v = v(vdd)*(floor(v(half)) - 2*floor(v(half)/2))
bfc1 fc1 0 v = v(vdd)*(floor(v(half)/2) - 2*floor(v(half)/4))
bfc2 fc2 0 v = v(vdd)*(floor(v(half)/4) - 2*floor(v(half)/8))
bfc3 fc3 0 v = v(vdd)*(floor(v(half)/8) - 2*floor(v(half)/16))
bfc4 fc4 0 v = v(vdd)*(floor(v(half)/16) - 2*floor(v(half)/32))

xdut tp tn fc0 fc1 fc2 fc3 fc4 vdd 0 cap_bank

.control
setplot const
let f0_target = 2.442e9
let codes = 32
let f0s = vector(32)*0
let gs = vector(32)*0
let code = 0
let ok = 1
while code < codes
  alter vcode dc = $&code
  ac lin 1401 1.8g 3.2g
  set acplot = $curplot
  let yim = imag(1/(v(tp) - v(tn)))
  let yre = real(1/(v(tp) - v(tn)))
  * a failed measure keeps an old value: start each from zero and refuse zero
  let f0 = 0
  meas ac f0 when yim=0 cross=1
  let const.f0s[const.code] = f0
  if f0 le 0
    let const.ok = 0
  end
  * a passive bank's loss is positive: zero or less is a failed measure or a wrong sign
  let gdiff = 0
  meas ac gdiff find yre at=2.442e9
  let const.gs[const.code] = gdiff
  if gdiff le 0
    let const.ok = 0
  end
  setplot const
  destroy $acplot
  let code = code + 1
end

* the code nearest the target, and the larger step to its neighbours
let best = 0
let i = 1
while i < codes
  if abs(f0s[i] - f0_target) lt abs(f0s[best] - f0_target)
    let best = i
  end
  let i = i + 1
end
let step = 0
if best gt 0
  let step = abs(f0s[best] - f0s[best - 1])
end
if best lt codes - 1
  if abs(f0s[best + 1] - f0s[best]) gt step
    let step = abs(f0s[best + 1] - f0s[best])
  end
end
* f0 must fall with every code
let monotonic = 1
let i = 1
while i < codes
  if f0s[i] ge f0s[i - 1]
    let monotonic = 0
  end
  let i = i + 1
end
let step_mhz = step/1e6
let f0_mhz = f0s[best]/1e6
let f0_code0_mhz = f0s[0]/1e6
let f0_code31_mhz = f0s[codes - 1]/1e6
* conductance a side at the f0 code: twice the differential
let g_side_us = 2*gs[best]*1e6
if ok eq 1
  echo "step_mhz = $&step_mhz"
  echo "f0_mhz = $&f0_mhz"
  echo "code = $&best"
  echo "monotonic = $&monotonic"
  echo "f0_code0_mhz = $&f0_code0_mhz"
  echo "f0_code31_mhz = $&f0_code31_mhz"
  echo "g_side_us = $&g_side_us"
else
  echo "Error: f0 or a positive loss not found at some code: no figure printed"
end
.endc
.end
