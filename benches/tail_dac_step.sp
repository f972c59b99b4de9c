* tail_dac step: the Q code's worst step in LSB over all 128 codes, tail held at the pair's sources
* dnl_lsb = max over k of |(I(k+1) - I(k)) / LSB - 1|, LSB = (I(127) - I(0)) / 127; the full scale
* I(127) and the code-0 current I(0) (the base) are printed for the record

vsup vdd 0 {vdd}

* nb from a reference diode of four 3 um x 3 um units fed 20 uA, as the bias block feeds it
iref vdd nb 20u
xref nb nb 0 0 sg13_lv_nmos w=12u l=3u ng=4

* cascode gate 0.35 V over nb, the bias block's tap
vcas ncas nb 0.35

* the pair's common source, about VGS under the tank; the ammeter reads the DAC's sink
vtail tail 0 0.6

* each code bit at vss or vdd: vkN steps 0 or 1 and bqN follows the supply
vk0 k0 0 0
vk1 k1 0 0
vk2 k2 0 0
vk3 k3 0 0
vk4 k4 0 0
vk5 k5 0 0
vk6 k6 0 0
bq0 qc0 0 v = v(k0) * v(vdd)
bq1 qc1 0 v = v(k1) * v(vdd)
bq2 qc2 0 v = v(k2) * v(vdd)
bq3 qc3 0 v = v(k3) * v(vdd)
bq4 qc4 0 v = v(k4) * v(vdd)
bq5 qc5 0 v = v(k5) * v(vdd)
bq6 qc6 0 v = v(k6) * v(vdd)

xdac tail qc0 qc1 qc2 qc3 qc4 qc5 qc6 nb ncas vdd 0 tail_dac

.control
* no operating point by a transient run: a point that does not converge fails
optran 1 1 1 0 1u 0
setplot const
* -1 stands until the code's operating point is read; a failed point leaves it, and no figure
let isink = vector(128) * 0 - 1
let code = 0
while code < 128
  let b0 = code % 2
  let b1 = floor(code / 2) % 2
  let b2 = floor(code / 4) % 2
  let b3 = floor(code / 8) % 2
  let b4 = floor(code / 16) % 2
  let b5 = floor(code / 32) % 2
  let b6 = floor(code / 64) % 2
  alter vk0 dc = $&b0
  alter vk1 dc = $&b1
  alter vk2 dc = $&b2
  alter vk3 dc = $&b3
  alter vk4 dc = $&b4
  alter vk5 dc = $&b5
  alter vk6 dc = $&b6
  * no earlier operating point can stand in for this one
  destroy all
  op
  let const.isink[const.code] = -i(vtail)
  setplot const
  let code = code + 1
end

if vecmin(isink) < 0
  echo "Error: an operating point failed, so no figure is printed"
else
  let lsb = (isink[127] - isink[0]) / 127
  let steps = isink[1,127] - isink[0,126]
  let dnl_lsb = vecmax(abs(steps / lsb - 1))
  let ifs_ua = isink[127] * 1e6
  let izero_ua = isink[0] * 1e6
  let lsb_ua = lsb * 1e6
  echo "dnl_lsb = $&dnl_lsb"
  echo "ifs_ua = $&ifs_ua"
  echo "izero_ua = $&izero_ua"
  echo "lsb_ua = $&lsb_ua"
end
.endc
.end
