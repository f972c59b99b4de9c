* bias over corners and supplies: Iref, every output, DAC unit headroom
vsup vdd 0 {vdd}
vref vref 0 {1.0 + 0}
xdut vref ngm ncg nb ncas nbuf vcmi vdd 0 bias

* one tail DAC unit and its cascode, drain held at the least tail level seen (0.41 V)
vtail tail 0 0.41
xmu du nb 0 0 sg13_lv_nmos w=3u l=3u ng=1
xmk tail ncas du 0 sg13_lv_nmos w=1u l=0.5u ng=1

.control
op
let iref_ua = -i(vref)*1e6
let ibias_ua = -i(vsup)*1e6
let unit_ua = -i(vtail)*1e6
let nb_v = v(nb)
let ncas_v = v(ncas)
let ngm_v = v(ngm)
let vcmi_v = v(vcmi)
let nbuf_v = v(nbuf)
let unit_margin_mv = (v(du) - @n.xmu.nsg13_lv_nmos[vdss])*1e3
echo "iref_ua = $&iref_ua"
echo "ibias_ua = $&ibias_ua"
echo "unit_ua = $&unit_ua"
echo "unit_margin_mv = $&unit_margin_mv"
echo "nb_v = $&nb_v"
echo "ncas_v = $&ncas_v"
echo "ngm_v = $&ngm_v"
echo "vcmi_v = $&vcmi_v"
echo "nbuf_v = $&nbuf_v"
.endc
.end
