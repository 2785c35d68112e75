* Nodesets for the bias cell alone (instance xbias), tracking the supply
.nodeset v(xbias.n1)=0.56 v(xbias.n1c)=1.13 v(xbias.d2)=0.56 v(xbias.nr)=0.07
.nodeset v(xbias.pg)={vdd-0.55} v(xbias.pcd)={vdd-0.82} v(xbias.x1)={vdd-0.27} v(xbias.x2)={vdd-0.27}
.nodeset v(xbias.xd)={vdd-0.27} v(xbias.su)=0 v(vbn)=0.66
