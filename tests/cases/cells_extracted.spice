* Cells file with the core extracted, flat, written for the bench header tests
.subckt weaktel_core VDD VSS INP INN OUTP OUTN VCM_REF VBN VB_CN VB_CP
X0 VDD ctrl xtele_pn VDD sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X1 xtele_tail INN xtele_xp VSS sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X2 xcmfb_sa VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
C0 OUTP VSS 13.97f
Cw1 OUTP VCM_REF 1.77f
.ends weaktel_core

.subckt weaktel_bias VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 VBN ITEST
XMVBN VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1
XR1 VSS NR VSS sky130_fd_pr__res_high_po_0p69 l=26.7 mult=1 m=1
.ends weaktel_bias
