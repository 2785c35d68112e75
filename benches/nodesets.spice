* Nodesets of the macro (instance xdut) that both core netlists share: bias, cascode bias and ports
* The telescopic stage and its CMFB have a second DC state with the loads off, so every bench but
* start-up begins here, and each deck also includes the core's file for the netlist it runs on
* (nodesets_extracted.spice or nodesets_schematic.spice).

* Bias
.nodeset v(xdut.vbq)=0.56 v(xdut.xbias.n1c)=1.1 v(xdut.xbias.d2)=0.56 v(xdut.xbias.nr)=0.07
.nodeset v(xdut.xbias.pg)={vdd-0.69} v(xdut.xbias.pcd)={vdd-0.94} v(xdut.xbias.x1)={vdd-0.34}
.nodeset v(xdut.xbias.x2)={vdd-0.34} v(xdut.xbias.xd)={vdd-0.34} v(xdut.xbias.su)=0 v(xdut.vbn)=0.7

* Cascode bias
.nodeset v(xdut.vb_cp)={vdd-0.78} v(xdut.xcbias.nq)={vdd-0.21} v(xdut.xcbias.nqs)={vdd-0.21} v(xdut.vb_cn)=1.32 v(xdut.xcbias.trep)=0.33
.nodeset v(xdut.xcbias.nsh)=0.54

* Outputs and inputs
.nodeset v(outp)={vcm_ref} v(outn)={vcm_ref} v(inp)={vcm_ref} v(inn)={vcm_ref}
