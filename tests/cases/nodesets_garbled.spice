* A nodeset line with an entry that is not v(node)=value, written for the netlist tests
.nodeset v(xdut.xcore.xtele.tail)=0.32 tail=0.3
