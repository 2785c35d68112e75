v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weaktel_cbias: cascode gate bias} -240 -520 0 0 0.5 0.5 {}
T {VB_CP stack below VDD} 120 -460 0 0 0.3 0.3 {}
T {VB_CN from an input pair replica} 560 -460 0 0 0.3 0.3 {}
T {RTOP = 2.8 R1 at the M1 current: drops 0.19 to 0.26 V
(ss to ff), PTAT with the resistor spread cancelled,
leaving the CMFB diode cascode room at ff} -200 -360 0 0 0.2 0.2 {}
T {PMOS cascode density at a quarter unit} -200 -140 0 0 0.2 0.2 {}
T {copy of M1, a quarter unit} -200 90 0 0 0.2 0.2 {}
T {RSRCA and RSRCB together equal RTOP,
so the feed carries a quarter unit} 620 -360 0 0 0.2 0.2 {}
T {as RSRCA} 620 -240 0 0 0.2 0.2 {}
T {RSH as RTOP: the input pair keeps its drop, 0.18 to 0.25 V (ss to ff)} 280 132 0 0 0.2 0.2 {}
T {as MPCAS, holds NQS at the RTOP drop} 620 -150 0 0 0.2 0.2 {}
T {MNSH near the NMOS cascode's density, so VB_CN follows the cascode's VGS} 280 110 0 0 0.2 0.2 {}
T {input pair density at 1.1 uA,
TREP copies the tail} 990 -110 0 0 0.2 0.2 {}
T {two copies of M1, half a unit
shared by MREP and the feed} 1060 90 0 0 0.2 0.2 {}
N 200 -400 500 -400 {lab=VDD}
N 500 -400 960 -400 {lab=VDD}
N 200 -400 200 -360 {lab=VDD}
N 500 -400 500 -360 {lab=VDD}
N 960 -400 960 -60 {lab=VDD}
N 180 -330 140 -330 {lab=VSS}
N 200 -300 200 -160 {lab=NQ}
N 200 -130 160 -130 {lab=VDD}
N 240 -130 260 -130 {lab=VB_CP}
N 260 -130 460 -130 {lab=VB_CP}
N 260 -130 260 -70 {lab=VB_CP}
N 200 -70 260 -70 {lab=VB_CP}
N 200 -100 200 -70 {lab=VB_CP}
N 200 -70 200 70 {lab=VB_CP}
N 200 100 160 100 {lab=VSS}
N 480 -330 440 -330 {lab=VSS}
N 500 -300 500 -260 {lab=NQS1}
N 480 -230 440 -230 {lab=VSS}
N 500 -200 500 -160 {lab=NQS}
N 500 -130 540 -130 {lab=VDD}
N 500 -100 500 -80 {lab=VB_CN}
N 500 -80 500 -60 {lab=VB_CN}
N 460 -30 440 -30 {lab=VB_CN}
N 440 -30 440 -80 {lab=VB_CN}
N 440 -80 500 -80 {lab=VB_CN}
N 500 -80 600 -80 {lab=VB_CN}
N 500 -30 540 -30 {lab=VSS}
N 500 0 500 20 {lab=NSH}
N 500 80 800 80 {lab=TREP}
N 800 80 800 20 {lab=TREP}
N 800 20 960 20 {lab=TREP}
N 480 50 440 50 {lab=VSS}
N 1000 -30 1040 -30 {lab=VCM_REF}
N 960 -30 920 -30 {lab=VSS}
N 960 0 960 20 {lab=TREP}
N 960 20 960 70 {lab=TREP}
N 240 100 920 100 {lab=VBQ}
N 960 100 1000 100 {lab=VSS}
N 200 130 200 160 {lab=VSS}
N 960 130 960 160 {lab=VSS}
N 200 160 960 160 {lab=VSS}
C {devices/iopin.sym} -240 -420 0 1 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -240 -390 0 1 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -240 -240 0 0 {name=p_VBQ lab=VBQ}
C {devices/ipin.sym} -240 -270 0 0 {name=p_VCM_REF lab=VCM_REF}
C {devices/opin.sym} 1260 -100 0 0 {name=p_VB_CN lab=VB_CN}
C {devices/opin.sym} 1260 -130 0 0 {name=p_VB_CP lab=VB_CP}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 -330 0 0 {name=RTOP L=337 model=res_high_po_0p69 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -130 0 1 {name=MPCAS W=6 L=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 100 0 1 {name=MNSP W=10 L=2 nf=2 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 940 100 0 0 {name=MNSR W=20 L=2 nf=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 -30 0 1 {name=MREP W=3 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 -330 0 0 {name=RSRCA L=168.5 model=res_high_po_0p69 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 -230 0 0 {name=RSRCB L=168.5 model=res_high_po_0p69 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -130 0 0 {name=MPSCAS W=6 L=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 50 0 0 {name=RSH L=337 model=res_high_po_0p69 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 -30 0 0 {name=MNSH W=1 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 700 -400 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 140 -330 0 0 {name=l2 lab=VSS}
C {devices/lab_wire.sym} 200 -270 0 0 {name=l3 lab=NQ}
C {devices/lab_pin.sym} 160 -130 0 0 {name=l5 lab=VDD}
C {devices/lab_wire.sym} 400 -130 0 0 {name=l6 lab=VB_CP}
C {devices/lab_pin.sym} 160 100 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 440 -330 0 0 {name=l8 lab=VSS}
C {devices/lab_wire.sym} 500 -280 0 1 {name=l9 lab=NQS1}
C {devices/lab_pin.sym} 440 -230 0 0 {name=l10 lab=VSS}
C {devices/lab_wire.sym} 500 -180 0 1 {name=l11 lab=NQS}
C {devices/lab_pin.sym} 540 -130 0 1 {name=l12 lab=VDD}
C {devices/lab_wire.sym} 600 -80 0 0 {name=l13 lab=VB_CN}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l15 lab=VSS}
C {devices/lab_wire.sym} 880 20 0 0 {name=l16 lab=TREP}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l17 lab=VCM_REF}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l18 lab=VSS}
C {devices/lab_wire.sym} 700 100 0 0 {name=l19 lab=VBQ}
C {devices/lab_pin.sym} 1000 100 0 1 {name=l20 lab=VSS}
C {devices/lab_wire.sym} 700 160 0 0 {name=l21 lab=VSS}
C {devices/lab_wire.sym} 500 10 0 1 {name=l22 lab=NSH}
C {devices/lab_pin.sym} 440 50 0 0 {name=l23 lab=VSS}
