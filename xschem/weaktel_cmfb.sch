v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weaktel_cmfb: double differential pair CMFB, split-source degenerated} -320 -320 0 0 0.5 0.5 {}
T {Mirror diode} 540 -240 0 0 0.3 0.3 {}
T {Dummy on the OUT-side drains} 1180 -240 0 0 0.3 0.3 {}
T {OUTP sense pair} 260 -10 0 0 0.3 0.3 {}
T {OUTN sense pair} 700 -10 0 0 0.3 0.3 {}
T {Degeneration, OUTP pair} 260 300 0 0 0.3 0.3 {}
T {Degeneration, OUTN pair} 260 580 0 0 0.3 0.3 {}
T {39 fF, zero below the CTRL pole for 65 degrees at ff,
bottom plate on the output. Every fF here loads OUT
in the differential mode too} -280 0 0 0 0.2 0.2 {}
T {MSAO and MSAR: W/L 12 for a low VGS, so the half tail
under the falling output keeps VDS for the i*R drop at
+-450 mV, ss and VCM_REF 0.9 V} -280 90 0 0 0.2 0.2 {}
T {1 unit finger, half the pair's tail,
never a half-width copy} -280 200 0 0 0.2 0.2 {}
T {as CLP} 1100 15 0 0 0.2 0.2 {}
T {MSBO and MSBR: as MSAO} 1180 125 0 0 0.2 0.2 {}
T {MTAR, MTBR, MTBO: as MTAO} 1180 210 0 0 0.2 0.2 {}
T {200 um as 8 x 25 um in series, equal segments in one orientation.
Sets the CM crossover near 9 MHz and widens the sense range. CM error
grows with it (about 24 mV worst sample here against 22 mV at 175 um)} 1000 340 0 0 0.2 0.2 {}
T {as RDA} 1000 620 0 0 0.2 0.2 {}
T {a quarter of one load, same finger} 700 -130 0 0 0.2 0.2 {}
T {load cascode density, so the diode
sees the load VSD} 760 -30 0 0 0.2 0.2 {}
T {matches MDIO} 1400 -130 0 0 0.2 0.2 {}
T {matches MDCAS} 1460 -30 0 0 0.2 0.2 {}
N 300 130 300 190 {lab=SAO}
N 500 130 500 190 {lab=SAR}
N 260 220 220 220 {lab=VBN}
N 300 220 340 220 {lab=VSS}
N 540 220 580 220 {lab=VBN}
N 500 220 460 220 {lab=VSS}
N 700 130 700 190 {lab=SBR}
N 900 130 900 190 {lab=SBO}
N 660 220 620 220 {lab=VBN}
N 700 220 740 220 {lab=VSS}
N 940 220 980 220 {lab=VBN}
N 900 220 860 220 {lab=VSS}
N 300 250 300 280 {lab=VSS}
N 500 250 500 280 {lab=VSS}
N 700 250 700 280 {lab=VSS}
N 900 250 900 280 {lab=VSS}
N 300 280 500 280 {lab=VSS}
N 500 280 700 280 {lab=VSS}
N 700 280 900 280 {lab=VSS}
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
N 280 380 300 380 {lab=SAO}
N 330 360 330 340 {lab=VSS}
N 360 380 380 380 {lab=RA1}
N 410 360 410 340 {lab=VSS}
N 440 380 460 380 {lab=RA2}
N 490 360 490 340 {lab=VSS}
N 520 380 540 380 {lab=RA3}
N 570 360 570 340 {lab=VSS}
N 600 380 620 380 {lab=RA4}
N 650 360 650 340 {lab=VSS}
N 680 380 700 380 {lab=RA5}
N 730 360 730 340 {lab=VSS}
N 760 380 780 380 {lab=RA6}
N 810 360 810 340 {lab=VSS}
N 840 380 860 380 {lab=RA7}
N 890 360 890 340 {lab=VSS}
N 920 380 940 380 {lab=SAR}
N 280 660 300 660 {lab=SBO}
N 330 640 330 620 {lab=VSS}
N 360 660 380 660 {lab=RB1}
N 410 640 410 620 {lab=VSS}
N 440 660 460 660 {lab=RB2}
N 490 640 490 620 {lab=VSS}
N 520 660 540 660 {lab=RB3}
N 570 640 570 620 {lab=VSS}
N 600 660 620 660 {lab=RB4}
N 650 640 650 620 {lab=VSS}
N 680 660 700 660 {lab=RB5}
N 730 640 730 620 {lab=VSS}
N 760 660 780 660 {lab=RB6}
N 810 640 810 620 {lab=VSS}
N 840 660 860 660 {lab=RB7}
N 890 640 890 620 {lab=VSS}
N 920 660 940 660 {lab=SBR}
C {devices/iopin.sym} -320 -240 0 1 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -320 -210 0 1 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -320 -160 0 0 {name=p_OUTP lab=OUTP}
C {devices/ipin.sym} -320 -130 0 0 {name=p_OUTN lab=OUTN}
C {devices/ipin.sym} -320 -100 0 0 {name=p_VCM_REF lab=VCM_REF}
C {devices/ipin.sym} -320 -70 0 0 {name=p_VBN lab=VBN}
C {devices/ipin.sym} -320 -40 0 0 {name=p_VB_CP lab=VB_CP}
C {devices/opin.sym} 1560 100 0 0 {name=p_CTRL lab=CTRL}
C {sky130_fd_pr/nfet_01v8.sym} 280 220 0 0 {name=MTAO W=2 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 220 0 1 {name=MTAR W=2 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 220 0 0 {name=MTBR W=2 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 220 0 1 {name=MTBO W=2 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 100 0 0 {name=MSAO W=12 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 100 0 1 {name=MSAR W=12 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 100 0 1 {name=MSBO W=12 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 100 0 0 {name=MSBR W=12 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -120 0 0 {name=MDIO W=16 L=1 nf=2 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -20 0 1 {name=MDCAS W=24 L=1 nf=2 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -120 0 0 {name=MDUM W=16 L=1 nf=2 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 -20 0 1 {name=MDUMCAS W=24 L=1 nf=2 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 40 0 0 {name=CLP W=4.25 L=4.25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 40 0 1 {name=CLN W=4.25 L=4.25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_wire.sym} 300 160 0 0 {name=l1 lab=SAO}
C {devices/lab_wire.sym} 500 160 0 1 {name=l2 lab=SAR}
C {devices/lab_wire.sym} 700 160 0 0 {name=l3 lab=SBR}
C {devices/lab_wire.sym} 900 160 0 1 {name=l4 lab=SBO}
C {devices/lab_pin.sym} 220 220 0 0 {name=l5 lab=VBN}
C {devices/lab_pin.sym} 340 220 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 580 220 0 1 {name=l7 lab=VBN}
C {devices/lab_pin.sym} 460 220 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 620 220 0 0 {name=l32 lab=VBN}
C {devices/lab_pin.sym} 740 220 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 980 220 0 1 {name=l34 lab=VBN}
C {devices/lab_pin.sym} 860 220 0 0 {name=l35 lab=VSS}
C {devices/lab_wire.sym} 600 280 0 0 {name=l36 lab=VSS}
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
C {devices/lab_pin.sym} 280 380 0 0 {name=l37 lab=SAO}
C {sky130_fd_pr/res_high_po_0p69.sym} 330 380 1 0 {name=RDA1 L=25 model=res_high_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 330 340 0 0 {name=l38 lab=VSS}
C {devices/lab_wire.sym} 370 380 0 0 {name=l39 lab=RA1}
C {sky130_fd_pr/res_high_po_0p69.sym} 410 380 1 0 {name=RDA2 L=25 model=res_high_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 410 340 0 0 {name=l40 lab=VSS}
C {devices/lab_wire.sym} 450 380 0 0 {name=l41 lab=RA2}
C {sky130_fd_pr/res_high_po_0p69.sym} 490 380 1 0 {name=RDA3 L=25 model=res_high_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 490 340 0 0 {name=l42 lab=VSS}
C {devices/lab_wire.sym} 530 380 0 0 {name=l43 lab=RA3}
C {sky130_fd_pr/res_high_po_0p69.sym} 570 380 1 0 {name=RDA4 L=25 model=res_high_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 570 340 0 0 {name=l44 lab=VSS}
C {devices/lab_wire.sym} 610 380 0 0 {name=l45 lab=RA4}
C {sky130_fd_pr/res_high_po_0p69.sym} 650 380 1 0 {name=RDA5 L=25 model=res_high_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 650 340 0 0 {name=l46 lab=VSS}
C {devices/lab_wire.sym} 690 380 0 0 {name=l47 lab=RA5}
C {sky130_fd_pr/res_high_po_0p69.sym} 730 380 1 0 {name=RDA6 L=25 model=res_high_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 730 340 0 0 {name=l48 lab=VSS}
C {devices/lab_wire.sym} 770 380 0 0 {name=l49 lab=RA6}
C {sky130_fd_pr/res_high_po_0p69.sym} 810 380 1 0 {name=RDA7 L=25 model=res_high_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 810 340 0 0 {name=l50 lab=VSS}
C {devices/lab_wire.sym} 850 380 0 0 {name=l51 lab=RA7}
C {sky130_fd_pr/res_high_po_0p69.sym} 890 380 1 0 {name=RDA8 L=25 model=res_high_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 890 340 0 0 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 940 380 0 1 {name=l53 lab=SAR}
C {devices/lab_pin.sym} 280 660 0 0 {name=l54 lab=SBO}
C {sky130_fd_pr/res_high_po_0p69.sym} 330 660 1 0 {name=RDB1 L=25 model=res_high_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 330 620 0 0 {name=l55 lab=VSS}
C {devices/lab_wire.sym} 370 660 0 0 {name=l56 lab=RB1}
C {sky130_fd_pr/res_high_po_0p69.sym} 410 660 1 0 {name=RDB2 L=25 model=res_high_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 410 620 0 0 {name=l57 lab=VSS}
C {devices/lab_wire.sym} 450 660 0 0 {name=l58 lab=RB2}
C {sky130_fd_pr/res_high_po_0p69.sym} 490 660 1 0 {name=RDB3 L=25 model=res_high_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 490 620 0 0 {name=l59 lab=VSS}
C {devices/lab_wire.sym} 530 660 0 0 {name=l60 lab=RB3}
C {sky130_fd_pr/res_high_po_0p69.sym} 570 660 1 0 {name=RDB4 L=25 model=res_high_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 570 620 0 0 {name=l61 lab=VSS}
C {devices/lab_wire.sym} 610 660 0 0 {name=l62 lab=RB4}
C {sky130_fd_pr/res_high_po_0p69.sym} 650 660 1 0 {name=RDB5 L=25 model=res_high_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 650 620 0 0 {name=l63 lab=VSS}
C {devices/lab_wire.sym} 690 660 0 0 {name=l64 lab=RB5}
C {sky130_fd_pr/res_high_po_0p69.sym} 730 660 1 0 {name=RDB6 L=25 model=res_high_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 730 620 0 0 {name=l65 lab=VSS}
C {devices/lab_wire.sym} 770 660 0 0 {name=l66 lab=RB6}
C {sky130_fd_pr/res_high_po_0p69.sym} 810 660 1 0 {name=RDB7 L=25 model=res_high_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 810 620 0 0 {name=l67 lab=VSS}
C {devices/lab_wire.sym} 850 660 0 0 {name=l68 lab=RB7}
C {sky130_fd_pr/res_high_po_0p69.sym} 890 660 1 0 {name=RDB8 L=25 model=res_high_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 890 620 0 0 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 940 660 0 1 {name=l70 lab=SBR}
