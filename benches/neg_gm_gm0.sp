neg_gm Gm0 and capacitance a side at f0, tt Q = 30 tail current
* The tank holds tp and tn at vdd through the inductor's centre tap; the tail DAC sinks
* 133 uA at the tt Q = 30 code (benches/tail.sp at tt), here an ideal sink. tp and tn are driven
* differentially, +/-0.5, so that i(tp) / (v_d / 2) is the admittance that one side of the
* tank sees: Gm0 = -Re, and C = Im / w.
vtp tp 0 dc {vdd} ac 0.5
vtn tn 0 dc {vdd} ac 0.5 180
itail tail 0 dc 133u
xdut tp tn tail 0 neg_gm

.control
ac lin 1 2.442e9 2.442e9
let y_side = -i(vtp) / 0.5
let gm0_ms = -real(y_side) * 1e3
let c_side_ff = imag(y_side) / (2 * pi * 2.442e9) * 1e15
echo "gm0_ms = $&gm0_ms"
echo "c_side_ff = $&c_side_ff"
.endc
.end
