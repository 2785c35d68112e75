* Core nodesets of the macro (instance xdut) under the schematic core's hierarchical names
* Every value is an expression, and ngspice stops with ".nodeset syntax error" on an expression
* whose node is missing, so a deck run on the extracted core with this file fails at once.
* nodesets_extracted.spice holds the same nodes and values under the flat names.

* Telescopic stage: tail and NMOS cascode sources follow VCM_REF, load drains sit below VDD
.nodeset v(xdut.xcore.xtele.tail)={vcm_ref-0.68} v(xdut.xcore.xtele.xp)={vcm_ref-0.46} v(xdut.xcore.xtele.xn)={vcm_ref-0.46}
.nodeset v(xdut.xcore.xtele.pp)={vdd-0.2} v(xdut.xcore.xtele.pn)={vdd-0.2}

* CMFB
.nodeset v(xdut.xcore.xcmfb.sao)={vcm_ref-0.75} v(xdut.xcore.xcmfb.sar)={vcm_ref-0.75}
.nodeset v(xdut.xcore.xcmfb.sbo)={vcm_ref-0.75} v(xdut.xcore.xcmfb.sbr)={vcm_ref-0.75}
.nodeset v(xdut.xcore.xcmfb.pd)={vdd-0.2} v(xdut.xcore.xcmfb.pdum)={vdd-0.2} v(xdut.xcore.xcmfb.dsum)={vdd-0.55}
.nodeset v(xdut.xcore.ctrl)={vdd-0.55}
