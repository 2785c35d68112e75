* Nodesets for the macro (instance xdut) around the extracted core, tracking the supply

* Bias
.nodeset v(xdut.xbias.n1)=0.56 v(xdut.xbias.n1c)=1.13 v(xdut.xbias.d2)=0.56 v(xdut.xbias.nr)=0.07
.nodeset v(xdut.xbias.pg)={vdd-0.55} v(xdut.xbias.pcd)={vdd-0.82} v(xdut.xbias.x1)={vdd-0.27}
.nodeset v(xdut.xbias.x2)={vdd-0.27} v(xdut.xbias.xd)={vdd-0.27} v(xdut.xbias.su)=0 v(xdut.vbn)=0.66

* Cascode bias
.nodeset v(xdut.vb_cp)={vdd-0.85} v(xdut.xcbias.nq)={vdd-0.2} v(xdut.xcbias.nqs)={vdd-0.2} v(xdut.vb_cn)=1.3 v(xdut.xcbias.trep)=0.32

* Telescopic stage. The core's inner nodes go by their extracted names only, because ngspice
* stops with a syntax error on a .nodeset whose node is missing when its value is an expression.
.nodeset v(xdut.xcore.xtele_tail)=0.32 v(xdut.xcore.xtele_xp)=0.54 v(xdut.xcore.xtele_xn)=0.54
.nodeset v(xdut.xcore.xtele_pp)={vdd-0.4} v(xdut.xcore.xtele_pn)={vdd-0.4}
.nodeset v(outp)=1.0 v(outn)=1.0 v(inp)=1.0 v(inn)=1.0

* CMFB
.nodeset v(xdut.xcore.ctrl)={vdd-0.55} v(xdut.xcore.xcmfb_dsum)={vdd-0.55}
.nodeset v(xdut.xcore.xcmfb_pd)={vdd-0.4} v(xdut.xcore.xcmfb_pdum)={vdd-0.4}
.nodeset v(xdut.xcore.xcmfb_sa)=0.24 v(xdut.xcore.xcmfb_sb)=0.24
