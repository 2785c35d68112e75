* headroom: VDS margin (VDS - VDSAT) of each signal-path device, unity-gain buffer, code 1000.
* Runs at VCM_REF of 0.9, 1.0 and 1.1 V (suffix vcm09, vcm10, vcm11); figures in mV, the
* smallest of all is margin_min_mv.
* Device paths are those of the schematic netlists (make headroom runs it with --schematic).

* DUT (the sweep below sets VCM_REF itself)
.param vcm_ref=1.0
Vref ref 0 {vcm_ref}
Rref ref vcm_ref 1k
.include benches/macro.spice
.include benches/nodesets_schematic.spice
Rfbp outp inn 1k
Rfbn outn inp 1k

.control
let lowest = 10000
foreach tag 09 10 11
  let vcmv = $tag / 10
  alter vref dc = $&vcmv
  op
  * tail node: tail device
  let m_tail = @m.xdut.xcore.xtele.xmtail1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xtele.xmtail1.msky130_fd_pr__nfet_01v8[vdsat]
  * X: input pair, both sides
  let m_xa = @m.xdut.xcore.xtele.xminp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xtele.xminp.msky130_fd_pr__nfet_01v8[vdsat]
  let m_xb = @m.xdut.xcore.xtele.xminn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xtele.xminn.msky130_fd_pr__nfet_01v8[vdsat]
  let m_x = (m_xa lt m_xb) * m_xa + (m_xa ge m_xb) * m_xb
  * OUT from below: NMOS cascodes
  let m_ona = @m.xdut.xcore.xtele.xmcnn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xtele.xmcnn.msky130_fd_pr__nfet_01v8[vdsat]
  let m_onb = @m.xdut.xcore.xtele.xmcnp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xtele.xmcnp.msky130_fd_pr__nfet_01v8[vdsat]
  let m_outn = (m_ona lt m_onb) * m_ona + (m_ona ge m_onb) * m_onb
  * OUT from above: PMOS cascodes
  let m_opa = abs(@m.xdut.xcore.xtele.xmcpn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xtele.xmcpn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m_opb = abs(@m.xdut.xcore.xtele.xmcpp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xtele.xmcpp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m_outp = (m_opa lt m_opb) * m_opa + (m_opa ge m_opb) * m_opb
  * P: loads
  let m_pa = abs(@m.xdut.xcore.xtele.xmln.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xtele.xmln.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m_pb = abs(@m.xdut.xcore.xtele.xmlp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xtele.xmlp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m_p = (m_pa lt m_pb) * m_pa + (m_pa ge m_pb) * m_pb
  * CTRL: reference-side sense devices below it, diode cascode above it
  let m_ca = @m.xdut.xcore.xcmfb.xmsar.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcmfb.xmsar.msky130_fd_pr__nfet_01v8[vdsat]
  let m_cb = abs(@m.xdut.xcore.xcmfb.xmdcas.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xcmfb.xmdcas.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m_ctrl = (m_ca lt m_cb) * m_ca + (m_ca ge m_cb) * m_cb
  * Output-side sense devices into the dummy
  let m_so = @m.xdut.xcore.xcmfb.xmsao.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcmfb.xmsao.msky130_fd_pr__nfet_01v8[vdsat]
  * Sense sources: CMFB half tails
  let m_sao = @m.xdut.xcore.xcmfb.xmtao.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcmfb.xmtao.msky130_fd_pr__nfet_01v8[vdsat]
  let m_sar = @m.xdut.xcore.xcmfb.xmtar.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcmfb.xmtar.msky130_fd_pr__nfet_01v8[vdsat]
  let m_sbo = @m.xdut.xcore.xcmfb.xmtbo.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcmfb.xmtbo.msky130_fd_pr__nfet_01v8[vdsat]
  let m_sbr = @m.xdut.xcore.xcmfb.xmtbr.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcmfb.xmtbr.msky130_fd_pr__nfet_01v8[vdsat]
  let m_sa = (m_sao lt m_sar) * m_sao + (m_sao ge m_sar) * m_sar
  let m_sb = (m_sbo lt m_sbr) * m_sbo + (m_sbo ge m_sbr) * m_sbr
  let m_src = (m_sa lt m_sb) * m_sa + (m_sa ge m_sb) * m_sb
  let t_mv = 1000 * m_tail
  let x_mv = 1000 * m_x
  let on_mv = 1000 * m_outn
  let op_mv = 1000 * m_outp
  let p_mv = 1000 * m_p
  let c_mv = 1000 * m_ctrl
  let so_mv = 1000 * m_so
  let src_mv = 1000 * m_src
  echo "margin_tail_mv_vcm$tag = $&t_mv"
  echo "margin_x_mv_vcm$tag = $&x_mv"
  echo "margin_out_low_mv_vcm$tag = $&on_mv"
  echo "margin_out_high_mv_vcm$tag = $&op_mv"
  echo "margin_p_mv_vcm$tag = $&p_mv"
  echo "margin_ctrl_mv_vcm$tag = $&c_mv"
  echo "margin_sense_out_mv_vcm$tag = $&so_mv"
  echo "margin_sense_source_mv_vcm$tag = $&src_mv"
  let lowest = (t_mv lt lowest) * t_mv + (t_mv ge lowest) * lowest
  let lowest = (x_mv lt lowest) * x_mv + (x_mv ge lowest) * lowest
  let lowest = (on_mv lt lowest) * on_mv + (on_mv ge lowest) * lowest
  let lowest = (op_mv lt lowest) * op_mv + (op_mv ge lowest) * lowest
  let lowest = (p_mv lt lowest) * p_mv + (p_mv ge lowest) * lowest
  let lowest = (c_mv lt lowest) * c_mv + (c_mv ge lowest) * lowest
  let lowest = (so_mv lt lowest) * so_mv + (so_mv ge lowest) * lowest
  let lowest = (src_mv lt lowest) * src_mv + (src_mv ge lowest) * lowest
end
echo "margin_min_mv = $&lowest"
.endc
.end
