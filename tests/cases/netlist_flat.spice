* Flat netlist in the form of an extracted cell, written for the netlist tests
.subckt core VDD VSS OUTP
X0 xtele_tail VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=1p as=1p w=4 l=2
X1 OUTP xtele_xn
+ xtele_tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5
C0 OUTP VSS 3.2f
C1 xtele_xn VSS 0.8f
.ends
.subckt other A B
R0 A inner 1k
.ends
