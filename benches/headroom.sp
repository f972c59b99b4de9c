* qbpf headroom: every current source's drain-source voltage over its Vdsat at the trimmed codes
* Vdsat is 2 ID/gm, never under 0.1 V, as the sizing procedure takes it; the figures are the
* margin in mV, against the architecture's 50 mV rule. DC only, so the schematic's operating point
* is the extraction's (a capacitance extraction adds no DC path); run with --schematic.

.include fixture.sp
vin src 0 dc 0 ac 1

.control
save v(outp) v(outn) v(inp) v(inn)
define vsat(ids, gm) (2*abs(ids)/abs(gm))*((2*abs(ids)/abs(gm)) gt 0.1) + 0.1*((2*abs(ids)/abs(gm)) le 0.1)
define margin(vds, ids, gm) 1e3*(abs(vds) - vsat(ids, gm))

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
  let gm_sink = margin(@n.xdut.xgm.xm3.nsg13_lv_nmos[vds], @n.xdut.xgm.xm3.nsg13_lv_nmos[ids], @n.xdut.xgm.xm3.nsg13_lv_nmos[gm])
  let gm_pair = margin(@n.xdut.xgm.xm1.nsg13_lv_nmos[vds], @n.xdut.xgm.xm1.nsg13_lv_nmos[ids], @n.xdut.xgm.xm1.nsg13_lv_nmos[gm])
  let gm_casc = margin(@n.xdut.xgm.xm5.nsg13_lv_nmos[vds], @n.xdut.xgm.xm5.nsg13_lv_nmos[ids], @n.xdut.xgm.xm5.nsg13_lv_nmos[gm])

  * tail_dac: the base stack, which every set bit repeats
  let dac_mirror = margin(@n.xdut.xdac.xmb.nsg13_lv_nmos[vds], @n.xdut.xdac.xmb.nsg13_lv_nmos[ids], @n.xdut.xdac.xmb.nsg13_lv_nmos[gm])
  let dac_casc = margin(@n.xdut.xdac.xcb.nsg13_lv_nmos[vds], @n.xdut.xdac.xcb.nsg13_lv_nmos[ids], @n.xdut.xdac.xcb.nsg13_lv_nmos[gm])

  * bias: PMOS outputs and the reference's cascode
  let bias_ngm = margin(@n.xdut.xbias.xmp1.nsg13_lv_pmos[vds], @n.xdut.xbias.xmp1.nsg13_lv_pmos[ids], @n.xdut.xbias.xmp1.nsg13_lv_pmos[gm])
  let bias_vcmi = margin(@n.xdut.xbias.xmp2.nsg13_lv_pmos[vds], @n.xdut.xbias.xmp2.nsg13_lv_pmos[ids], @n.xdut.xbias.xmp2.nsg13_lv_pmos[gm])
  let bias_nbuf = margin(@n.xdut.xbias.xmp3.nsg13_lv_pmos[vds], @n.xdut.xbias.xmp3.nsg13_lv_pmos[ids], @n.xdut.xbias.xmp3.nsg13_lv_pmos[gm])
  let bias_mirror = margin(@n.xdut.xbias.xmn1.nsg13_lv_nmos[vds], @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids], @n.xdut.xbias.xmn1.nsg13_lv_nmos[gm])

  * buffer: follower sinks
  let buf_sink = margin(@n.xdut.xbuf.xm3.nsg13_lv_nmos[vds], @n.xdut.xbuf.xm3.nsg13_lv_nmos[ids], @n.xdut.xbuf.xm3.nsg13_lv_nmos[gm])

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
