* Cells file cut off inside the extracted core, written for the bench header tests
.subckt weaktel_core VDD VSS INP INN OUTP OUTN VCM_REF VBN VB_CN VB_CP
X0 VDD ctrl xtele_pn VDD sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X1 xtele_tail INN xtele_xp VSS sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
