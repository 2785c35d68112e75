* Nodesets for the bias cell alone (instance xbias), tracking the supply
.nodeset v(vbq)=0.56 v(xbias.n1c)=1.1 v(xbias.d2)=0.56 v(xbias.nr)=0.07
.nodeset v(xbias.pg)={vdd-0.69} v(xbias.pcd)={vdd-0.94} v(xbias.x1)={vdd-0.34} v(xbias.x2)={vdd-0.34}
.nodeset v(xbias.xd)={vdd-0.34} v(xbias.su)=0 v(vbn)=0.7
