* A core netlist with a capacitor value the reader cannot take, written for the halves tests
.subckt weaktel_core VDD VSS OUTP OUTN
C0 OUTP VSS 60f
C1 OUTN VSS 6O.1f
.ends weaktel_core
