* Nodesets of the macro (instance xdut) under the extracted macro's flat names
* Every value is an expression, and ngspice stops with ".nodeset syntax error" on an expression
* whose node is missing, so a deck run on another netlist with this file fails at once. The
* plain decks name the nodes as in nodesets.spice and nodesets_extracted.spice, which signoff
* renames for the macro drawn at the deck's top level; the Tcl command benches include this file.

* Bias
.nodeset v(xdut.vbq)={0.56} v(xdut.xbias_n1c)={1.1} v(xdut.xbias_d2)={0.56} v(xdut.xbias_nr)={0.07}
.nodeset v(xdut.xbias_pg)={vdd-0.69} v(xdut.xbias_pcd)={vdd-0.94} v(xdut.xbias_x1)={vdd-0.34}
.nodeset v(xdut.xbias_x2)={vdd-0.34} v(xdut.xbias_xd)={vdd-0.34} v(xdut.xbias_su)={0} v(xdut.vbn)={0.7}

* Cascode bias
.nodeset v(xdut.vb_cp)={vdd-0.78} v(xdut.xcbias_nq)={vdd-0.21} v(xdut.xcbias_nqs)={vdd-0.21}
.nodeset v(xdut.vb_cn)={1.32} v(xdut.xcbias_trep)={0.33} v(xdut.xcbias_nsh)={0.54}

* Telescopic stage: tail and NMOS cascode sources follow VCM_REF, load drains sit below VDD
.nodeset v(xdut.xcore_xtele_tail)={vcm_ref-0.68} v(xdut.xcore_xtele_xp)={vcm_ref-0.46} v(xdut.xcore_xtele_xn)={vcm_ref-0.46}
.nodeset v(xdut.xcore_xtele_pp)={vdd-0.2} v(xdut.xcore_xtele_pn)={vdd-0.2}

* CMFB
.nodeset v(xdut.xcore_xcmfb_sao)={vcm_ref-0.75} v(xdut.xcore_xcmfb_sar)={vcm_ref-0.75}
.nodeset v(xdut.xcore_xcmfb_sbo)={vcm_ref-0.75} v(xdut.xcore_xcmfb_sbr)={vcm_ref-0.75}
.nodeset v(xdut.xcore_xcmfb_pd)={vdd-0.2} v(xdut.xcore_xcmfb_pdum)={vdd-0.2} v(xdut.xcore_xcmfb_dsum)={vdd-0.55}
.nodeset v(xdut.xcore_ctrl)={vdd-0.55}

* Outputs and inputs
.nodeset v(outp)={vcm_ref} v(outn)={vcm_ref} v(inp)={vcm_ref} v(inn)={vcm_ref}
