* A core netlist with no capacitor, written for the halves tests
.subckt weaktel_core VDD VSS OUTP OUTN
X0 OUTP VB_CP xtele_pp VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1
.ends weaktel_core
