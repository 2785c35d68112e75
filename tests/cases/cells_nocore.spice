* Cells file with the bias cells alone, written for the bench header tests
.subckt weaktel_bias VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 VBN ITEST
XMVBN VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1
.ends weaktel_bias

.subckt weaktel_cbias VDD VSS VBN VCM_REF VB_CN VB_CP
XMNSP VB_CP VBN VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1
.ends weaktel_cbias
