* tail current over the supply at the tt Q = 30 code, tail held at vdd less the pair's VGS
vsup vdd 0 {vdd}
vref vref 0 {1.0 + 0}
xbias vref ngm ncg nb ncas nbuf vcmi vdd 0 bias

* Q code 23 (0010111), set bits on the supply so they follow it
xdac tail vdd vdd vdd 0 vdd 0 0 nb ncas vdd 0 tail_dac

* the pair's sources sit VGS (0.53 V at tt) below the tank, which sits at vdd
vpair vdd tail 0.53

.csparam vdd={vdd}
.csparam vnom={vnom}
.control
alter vsup dc = const.vnom
op
let i_first = i(vpair)
set i_nom = $&i_first
alter vsup dc = const.vdd
op
let tail_ua = i(vpair)*1e6
let tail_drift_pct = 100*(i(vpair)/$i_nom - 1)
echo "tail_ua = $&tail_ua"
echo "tail_drift_pct = $&tail_drift_pct"
.endc
.end
