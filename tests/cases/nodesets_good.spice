* Nodesets written for the netlist tests
.nodeset v(xdut.xcore.xtele.tail)=0.32 v(xdut.xcore.xtele_tail)=0.32
.nodeset v(xdut.xcore.ctrl)={vdd-0.55}
+ v(OUTP)=1.0
