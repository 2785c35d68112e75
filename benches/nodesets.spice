* Nodesets for the macro (instance xdut), tracking the supply and VCM_REF (.param vcm_ref). The
* telescopic stage and its CMFB have a second DC state with the loads off, so every bench but
* start-up begins here.
* Extraction flattens the drawn core (xtele/tail becomes xtele_tail), so each inner core node is
* set under both names, and tests/nodesets.test checks the flat names against the extracted
* netlist. ngspice skips a nodeset on a missing node with a warning, but one whose value is a
* parameter expression ends in a syntax error (the substituted value starts with blanks, which
* end the skipped token). Inner core nodes therefore take literal values, and only the nets that
* keep their names in both views track the supply.

* Bias
.nodeset v(xdut.xbias.n1)=0.56 v(xdut.xbias.n1c)=1.13 v(xdut.xbias.d2)=0.56 v(xdut.xbias.nr)=0.07
.nodeset v(xdut.xbias.pg)={vdd-0.55} v(xdut.xbias.pcd)={vdd-0.82} v(xdut.xbias.x1)={vdd-0.27}
.nodeset v(xdut.xbias.x2)={vdd-0.27} v(xdut.xbias.xd)={vdd-0.27} v(xdut.xbias.su)=0 v(xdut.vbn)=0.66

* Cascode bias
.nodeset v(xdut.vb_cp)={vdd-0.85} v(xdut.xcbias.nq)={vdd-0.2} v(xdut.xcbias.nqs)={vdd-0.2} v(xdut.xcbias.nqs1)={vdd-0.1} v(xdut.vb_cn)=1.3 v(xdut.xcbias.trep)=0.32

* Telescopic stage and CMFB, literal values under both names
.nodeset v(xdut.xcore.xtele.tail)=0.32 v(xdut.xcore.xtele.xp)=0.54 v(xdut.xcore.xtele.xn)=0.54
.nodeset v(xdut.xcore.xtele_tail)=0.32 v(xdut.xcore.xtele_xp)=0.54 v(xdut.xcore.xtele_xn)=0.54
.nodeset v(xdut.xcore.xcmfb.sa)=0.24 v(xdut.xcore.xcmfb.sb)=0.24
.nodeset v(xdut.xcore.xcmfb_sa)=0.24 v(xdut.xcore.xcmfb_sb)=0.24

* Nodes near VDD, set between their values at 1.62 and 1.98 V
.nodeset v(xdut.xcore.xtele.pp)=1.6 v(xdut.xcore.xtele.pn)=1.6 v(xdut.xcore.xtele_pp)=1.6 v(xdut.xcore.xtele_pn)=1.6
.nodeset v(xdut.xcore.xcmfb.pd)=1.6 v(xdut.xcore.xcmfb.pdum)=1.6 v(xdut.xcore.xcmfb_pd)=1.6 v(xdut.xcore.xcmfb_pdum)=1.6
.nodeset v(xdut.xcore.xcmfb.dsum)=1.25 v(xdut.xcore.xcmfb_dsum)=1.25

* Core nets that keep their names, outputs and inputs
.nodeset v(xdut.xcore.ctrl)={vdd-0.55}
.nodeset v(outp)={vcm_ref} v(outn)={vcm_ref} v(inp)={vcm_ref} v(inn)={vcm_ref}
