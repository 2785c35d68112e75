* weaktel_core: telescopic stage and CMFB, the part that is drawn
.subckt weaktel_core VDD VSS INP INN OUTP OUTN VCM_REF VBN VB_CN VB_CP
xtele VDD VSS INP INN OUTP OUTN VBN VB_CN VB_CP CTRL weaktel_tele
xcmfb VDD VSS OUTP OUTN VCM_REF VBN VB_CP CTRL weaktel_cmfb
.ends weaktel_core
