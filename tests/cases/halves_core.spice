* Flat netlist in the form of the extracted core, written for the halves tests
.subckt weaktel_core VDD VSS OUTP OUTN
X0 OUTP VB_CP xtele_pp VDD sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=24.58 w=12 l=1
X1 xtele_pn ctrl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1
C0 OUTP VSS 60f
C1 OUTP OUTN 2e-15
C2 OUTP ctrl
+ 1.0e-15
C3 OUTN VSS 5.8e-14
C4 xtele_xp VSS 10f
C5 xtele_xn VSS 0.0102p
C6 xtele_xp xtele_xn 0
C7 xtele_pp VDD 20f
C8 xtele_pn VDD 20f
.ends weaktel_core
.subckt other A B
C0 OUTP VSS 1p
.ends
