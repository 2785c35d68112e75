* Nodesets for the cmloop bench (cells instanced apart at the top), tracking the supply

* Cascode bias
.nodeset v(vb_cp)={vdd-0.78} v(xcbias.nq)={vdd-0.21} v(xcbias.nqs)={vdd-0.21} v(xcbias.nqs1)={vdd-0.1} v(vb_cn)=1.32 v(xcbias.trep)=0.33
.nodeset v(xcbias.nsh)=0.54

* Telescopic stage
.nodeset v(xtele.tail)=0.32 v(xtele.xp)=0.54 v(xtele.xn)=0.54
.nodeset v(xtele.pp)={vdd-0.4} v(xtele.pn)={vdd-0.4}
.nodeset v(outp)={vcm_ref} v(outn)={vcm_ref} v(inp)={vcm_ref} v(inn)={vcm_ref}

* CMFB, both sides of the probe
.nodeset v(ctrl_diode)={vdd-0.55} v(ctrl_load)={vdd-0.55} v(xcmfb.dsum)={vdd-0.55}
.nodeset v(xcmfb.pd)={vdd-0.4} v(xcmfb.pdum)={vdd-0.4}
.nodeset v(xcmfb.sao)={vcm_ref-0.75} v(xcmfb.sar)={vcm_ref-0.75} v(xcmfb.sbo)={vcm_ref-0.75} v(xcmfb.sbr)={vcm_ref-0.75}
