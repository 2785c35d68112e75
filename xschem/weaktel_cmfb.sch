v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weaktel_cmfb: double differential pair CMFB} -320 -320 0 0 0.5 0.5 {}
T {Mirror diode} 540 -240 0 0 0.3 0.3 {}
T {Dummy on the OUT-side drains} 1180 -240 0 0 0.3 0.3 {}
T {OUTP sense pair} 260 320 0 0 0.3 0.3 {}
T {OUTN sense pair} 700 320 0 0 0.3 0.3 {}
T {168 fF, zero near the CTRL pole for 65 degrees
at ff and cap low, bottom plate on the output} -280 10 0 0 0.2 0.2 {}
T {MSAO and MSAR: gm 34 uS, W 2.4 for the CMFB tail
VDS margin at VCM_REF 0.9 V, ss and resistors low} -280 90 0 0 0.2 0.2 {}
T {1 VBN unit, I_tail/8} 80 210 0 0 0.2 0.2 {}
T {as CLP} 1100 15 0 0 0.2 0.2 {}
T {MSBO and MSBR: as MSAO} 1180 125 0 0 0.2 0.2 {}
T {as MTA} 940 210 0 0 0.2 0.2 {}
T {a quarter of one load, same finger} 700 -130 0 0 0.2 0.2 {}
T {load cascode density, so the diode
sees the load VSD} 760 -30 0 0 0.2 0.2 {}
T {matches MDIO} 1400 -130 0 0 0.2 0.2 {}
T {matches MDCAS} 1460 -30 0 0 0.2 0.2 {}
N 300 130 300 160 {lab=SA}
N 500 130 500 160 {lab=SA}
N 300 160 400 160 {lab=SA}
N 400 160 500 160 {lab=SA}
N 400 160 400 190 {lab=SA}
N 360 220 320 220 {lab=VBN}
N 400 220 440 220 {lab=VSS}
N 700 130 700 160 {lab=SB}
N 900 130 900 160 {lab=SB}
N 700 160 800 160 {lab=SB}
N 800 160 900 160 {lab=SB}
N 800 160 800 190 {lab=SB}
N 840 220 880 220 {lab=VBN}
N 800 220 760 220 {lab=VSS}
N 400 250 400 280 {lab=VSS}
N 800 250 800 280 {lab=VSS}
N 400 280 800 280 {lab=VSS}
N 300 100 340 100 {lab=VSS}
N 500 100 460 100 {lab=VSS}
N 700 100 740 100 {lab=VSS}
N 900 100 860 100 {lab=VSS}
N 540 100 660 100 {lab=VCM_REF}
N 300 70 300 40 {lab=DSUM}
N 900 70 900 40 {lab=DSUM}
N 500 70 500 40 {lab=CTRL}
N 700 70 700 40 {lab=CTRL}
N 500 40 600 40 {lab=CTRL}
N 600 40 700 40 {lab=CTRL}
N 600 10 600 40 {lab=CTRL}
N 560 -120 500 -120 {lab=CTRL}
N 500 -120 500 40 {lab=CTRL}
N 600 -150 600 -180 {lab=VDD}
N 600 -120 640 -120 {lab=VDD}
N 600 -90 600 -50 {lab=PD}
N 640 -20 680 -20 {lab=VB_CP}
N 600 -20 560 -20 {lab=VDD}
N 1300 -150 1300 -180 {lab=VDD}
N 1300 -120 1340 -120 {lab=VDD}
N 1300 -90 1300 -50 {lab=PDUM}
N 1340 -20 1380 -20 {lab=VB_CP}
N 1300 -20 1260 -20 {lab=VDD}
N 1260 -120 1200 -120 {lab=DSUM}
N 1200 -120 1200 40 {lab=DSUM}
N 1200 40 1300 40 {lab=DSUM}
N 1300 10 1300 40 {lab=DSUM}
N 1300 40 1300 70 {lab=DSUM}
N 260 100 120 100 {lab=OUTP}
N 120 100 80 100 {lab=OUTP}
N 120 70 120 100 {lab=OUTP}
N 120 10 120 -20 {lab=CTRL}
N 940 100 1080 100 {lab=OUTN}
N 1080 100 1120 100 {lab=OUTN}
N 1080 70 1080 100 {lab=OUTN}
N 1080 10 1080 -20 {lab=CTRL}
C {devices/iopin.sym} -320 -240 0 1 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -320 -210 0 1 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -320 -160 0 0 {name=p_OUTP lab=OUTP}
C {devices/ipin.sym} -320 -130 0 0 {name=p_OUTN lab=OUTN}
C {devices/ipin.sym} -320 -100 0 0 {name=p_VCM_REF lab=VCM_REF}
C {devices/ipin.sym} -320 -70 0 0 {name=p_VBN lab=VBN}
C {devices/ipin.sym} -320 -40 0 0 {name=p_VB_CP lab=VB_CP}
C {devices/opin.sym} 1560 100 0 0 {name=p_CTRL lab=CTRL}
C {sky130_fd_pr/nfet_01v8.sym} 380 220 0 0 {name=MTA W=4 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 220 0 1 {name=MTB W=4 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 100 0 0 {name=MSAO W=2.4 L=1.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 100 0 1 {name=MSAR W=2.4 L=1.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 100 0 1 {name=MSBO W=2.4 L=1.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 100 0 0 {name=MSBR W=2.4 L=1.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -120 0 0 {name=MDIO W=16 L=1 nf=2 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -20 0 1 {name=MDCAS W=24 L=1 nf=2 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -120 0 0 {name=MDUM W=16 L=1 nf=2 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 -20 0 1 {name=MDUMCAS W=24 L=1 nf=2 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 40 0 0 {name=CLP W=9 L=9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 40 0 1 {name=CLN W=9 L=9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_wire.sym} 360 160 0 0 {name=l1 lab=SA}
C {devices/lab_pin.sym} 320 220 0 0 {name=l2 lab=VBN}
C {devices/lab_pin.sym} 440 220 0 1 {name=l3 lab=VSS}
C {devices/lab_wire.sym} 840 160 0 1 {name=l4 lab=SB}
C {devices/lab_pin.sym} 880 220 0 1 {name=l5 lab=VBN}
C {devices/lab_pin.sym} 760 220 0 0 {name=l6 lab=VSS}
C {devices/lab_wire.sym} 620 280 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 340 100 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 460 100 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 740 100 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 860 100 0 0 {name=l11 lab=VSS}
C {devices/lab_wire.sym} 630 100 0 0 {name=l12 lab=VCM_REF}
C {devices/lab_pin.sym} 300 40 0 0 {name=l13 lab=DSUM}
C {devices/lab_pin.sym} 900 40 0 1 {name=l14 lab=DSUM}
C {devices/lab_wire.sym} 680 40 0 0 {name=l15 lab=CTRL}
C {devices/lab_pin.sym} 600 -180 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 640 -120 0 1 {name=l17 lab=VDD}
C {devices/lab_wire.sym} 600 -70 0 1 {name=l18 lab=PD}
C {devices/lab_pin.sym} 680 -20 0 1 {name=l19 lab=VB_CP}
C {devices/lab_pin.sym} 560 -20 0 0 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 1300 -180 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1340 -120 0 1 {name=l22 lab=VDD}
C {devices/lab_wire.sym} 1300 -70 0 1 {name=l23 lab=PDUM}
C {devices/lab_pin.sym} 1380 -20 0 1 {name=l24 lab=VB_CP}
C {devices/lab_pin.sym} 1260 -20 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1300 70 0 0 {name=l26 lab=DSUM}
C {devices/lab_pin.sym} 80 100 0 0 {name=l27 lab=OUTP}
C {devices/lab_pin.sym} 120 -20 0 0 {name=l28 lab=CTRL}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l29 lab=OUTN}
C {devices/lab_pin.sym} 1080 -20 0 1 {name=l30 lab=CTRL}
