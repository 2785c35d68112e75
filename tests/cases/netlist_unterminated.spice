* A subcircuit with no .ends, written for the netlist tests
.subckt core VDD VSS
C0 VDD VSS 1f
