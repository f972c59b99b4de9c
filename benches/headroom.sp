* qbpf headroom: every current source's drain-source voltage over its Vdsat at the trimmed codes
* Vdsat is the model's own saturation voltage (vdss), as the bias record takes it; the figures
* are the margin in mV, against the architecture's 50 mV rule. DC only, so the schematic's operating point
* is the extraction's (a capacitance extraction adds no DC path); run with --schematic.

.include fixture.sp
vin src 0 dc 0 ac 1

.control
save v(outp) v(outn) v(inp) v(inn)
define margin(vds, vdss) 1e3*(abs(vds) - abs(vdss))

* Q = 30 codes, then Q = 80; each trim ends with the supply at vdd
let pass = 0
repeat 2
  if pass eq 0
    let q_target = 30
  else
    let q_target = 80
  end
  .include trim.ctl
  op

  * gm_in: current sinks, input pair, cascodes
  let gm_sink = margin(@n.xdut.xgm.xm3.nsg13_lv_nmos[vds], @n.xdut.xgm.xm3.nsg13_lv_nmos[vdss])
  let gm_pair = margin(@n.xdut.xgm.xm1.nsg13_lv_nmos[vds], @n.xdut.xgm.xm1.nsg13_lv_nmos[vdss])
  let gm_casc = margin(@n.xdut.xgm.xm5.nsg13_lv_nmos[vds], @n.xdut.xgm.xm5.nsg13_lv_nmos[vdss])

  * tail_dac: the base stack, which every set bit repeats
  let dac_mirror = margin(@n.xdut.xdac.xmb.nsg13_lv_nmos[vds], @n.xdut.xdac.xmb.nsg13_lv_nmos[vdss])
  let dac_casc = margin(@n.xdut.xdac.xcb.nsg13_lv_nmos[vds], @n.xdut.xdac.xcb.nsg13_lv_nmos[vdss])

  * bias: PMOS outputs and the reference's cascode
  let bias_ngm = margin(@n.xdut.xbias.xmp1.nsg13_lv_pmos[vds], @n.xdut.xbias.xmp1.nsg13_lv_pmos[vdss])
  let bias_vcmi = margin(@n.xdut.xbias.xmp2.nsg13_lv_pmos[vds], @n.xdut.xbias.xmp2.nsg13_lv_pmos[vdss])
  let bias_nbuf = margin(@n.xdut.xbias.xmp3.nsg13_lv_pmos[vds], @n.xdut.xbias.xmp3.nsg13_lv_pmos[vdss])
  let bias_mirror = margin(@n.xdut.xbias.xmn1.nsg13_lv_nmos[vds], @n.xdut.xbias.xmn1.nsg13_lv_nmos[vdss])

  * buffer: follower sinks
  let buf_sink = margin(@n.xdut.xbuf.xm3.nsg13_lv_nmos[vds], @n.xdut.xbuf.xm3.nsg13_lv_nmos[vdss])

  if pass eq 0
    set tag = q30
  else
    set tag = q80
  end

  echo "qc_$tag = $&qc_code"
  echo "gm_sink_mv_$tag = $&gm_sink"
  echo "gm_pair_mv_$tag = $&gm_pair"
  echo "gm_cascode_mv_$tag = $&gm_casc"
  echo "dac_mirror_mv_$tag = $&dac_mirror"
  echo "dac_cascode_mv_$tag = $&dac_casc"
  echo "bias_ngm_mv_$tag = $&bias_ngm"
  echo "bias_vcmi_mv_$tag = $&bias_vcmi"
  echo "bias_nbuf_mv_$tag = $&bias_nbuf"
  echo "bias_mirror_mv_$tag = $&bias_mirror"
  echo "buffer_sink_mv_$tag = $&buf_sink"

  setplot const
  let pass = pass + 1
end
.endc

.end
