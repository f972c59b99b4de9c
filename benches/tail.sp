* tail current over the supply at the tt Q = 30 code, tail held at vdd less the pair's VGS
vsup vdd 0 {vdd}
vref vref 0 {1.0 + 0}
xbias vref ngm ncg nb ncas nbuf vcmi vdd 0 bias

* Q code 23 (0010111), bits at the supply level
xdac tail q0 q1 q2 q3 q4 q5 q6 nb ncas vdd 0 tail_dac
vq0 q0 0 {vdd}
vq1 q1 0 {vdd}
vq2 q2 0 {vdd}
vq3 q3 0 0
vq4 q4 0 {vdd}
vq5 q5 0 0
vq6 q6 0 0

* the pair's sources sit VGS (0.53 V at tt) below the tank, which sits at vdd
vpair vdd tail 0.53

.csparam vdd={vdd}
.csparam vnom={vnom}
.control
alter vsup dc = const.vnom
alter vq0 dc = const.vnom
alter vq1 dc = const.vnom
alter vq2 dc = const.vnom
alter vq4 dc = const.vnom
op
let i_first = i(vpair)
set i_nom = $&i_first
alter vsup dc = const.vdd
alter vq0 dc = const.vdd
alter vq1 dc = const.vdd
alter vq2 dc = const.vdd
alter vq4 dc = const.vdd
op
let tail_ua = i(vpair)*1e6
let tail_drift_pct = 100*(i(vpair)/$i_nom - 1)
echo "tail_ua = $&tail_ua"
echo "tail_drift_pct = $&tail_drift_pct"
.endc
.end
