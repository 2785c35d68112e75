* Cells file with the whole macro extracted, flat, written for the bench header tests
.subckt weaktel VDD VSS INP INN OUTP OUTN VCM_REF TRIM3 TRIM2 TRIM1 TRIM0 ITEST
X0 VDD xcore_ctrl xcore_xtele_pn VDD sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X1 xcore_xtele_tail INN xcore_xtele_xp VSS sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X2 ITEST vbn VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X3 VSS xbias_nr VSS sky130_fd_pr__res_high_po_0p69 l=30.125
X4 xcore_xtele_tail vbn VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X5 VSS vbn xcore_xtele_tail VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X6 xcore_xcmfb_sao vbn VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
C0 xcore_ctrl VSS 12.5f
.ends
