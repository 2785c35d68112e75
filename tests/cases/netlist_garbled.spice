* A netlist with a line the reader cannot place, written for the netlist tests
.subckt core VDD VSS
X0 xtele_tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
Q0 a b c npn
.ends
