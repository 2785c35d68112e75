* weaktel: the macro
.subckt weaktel VDD VSS INP INN OUTP OUTN VCM_REF TRIM3 TRIM2 TRIM1 TRIM0 ITEST
xbias VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 VBN VBQ ITEST weaktel_bias
xcbias VDD VSS VBQ VCM_REF VB_CN VB_CP weaktel_cbias
xcore VDD VSS INP INN OUTP OUTN VCM_REF VBN VB_CN VB_CP weaktel_core
.ends weaktel
