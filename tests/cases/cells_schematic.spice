* Cells file with the core from its leaf schematics, written for the bench header tests
.subckt weaktel_bias VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 VBN ITEST
XMVBN VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1
.ends weaktel_bias

.subckt weaktel_tele VDD VSS INP INN OUTP OUTN VBN VB_CN VB_CP CTRL
XMTAIL TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=32 nf=8
.ends weaktel_tele

.subckt weaktel_cmfb VDD VSS OUTP OUTN VCM_REF VBN VB_CP CTRL
XMTA SA VBN VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1
.ends weaktel_cmfb

.subckt weaktel_core VDD VSS INP INN OUTP OUTN VCM_REF VBN VB_CN VB_CP
xtele VDD VSS INP INN OUTP OUTN VBN VB_CN VB_CP CTRL weaktel_tele
xcmfb VDD VSS OUTP OUTN VCM_REF VBN VB_CP CTRL weaktel_cmfb
.ends weaktel_core
