* Core nodesets of the macro (instance xdut) under the extracted core's flat names
* Every value is an expression, and ngspice stops with ".nodeset syntax error" on an expression
* whose node is missing, so a deck run on the schematic core with this file fails at once.
* nodesets_schematic.spice holds the same nodes and values under the hierarchical names.

* Telescopic stage: tail and NMOS cascode sources follow VCM_REF, load drains sit below VDD
.nodeset v(xdut.xcore.xtele_tail)={vcm_ref-0.68} v(xdut.xcore.xtele_xp)={vcm_ref-0.46} v(xdut.xcore.xtele_xn)={vcm_ref-0.46}
.nodeset v(xdut.xcore.xtele_pp)={vdd-0.2} v(xdut.xcore.xtele_pn)={vdd-0.2}

* CMFB
.nodeset v(xdut.xcore.xcmfb_sao)={vcm_ref-0.75} v(xdut.xcore.xcmfb_sar)={vcm_ref-0.75}
.nodeset v(xdut.xcore.xcmfb_sbo)={vcm_ref-0.75} v(xdut.xcore.xcmfb_sbr)={vcm_ref-0.75}
.nodeset v(xdut.xcore.xcmfb_pd)={vdd-0.2} v(xdut.xcore.xcmfb_pdum)={vdd-0.2} v(xdut.xcore.xcmfb_dsum)={vdd-0.55}
.nodeset v(xdut.xcore.ctrl)={vdd-0.55}
