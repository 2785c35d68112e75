v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weaktel_tele: telescopic cascode stage} -40 -480 0 0 0.5 0.5 {}
T {OUTP half} 300 -420 0 0 0.3 0.3 {}
T {OUTN half} 620 -420 0 0 0.3 0.3 {}
T {gm/Id 15 at ss 0 C, saturated at 0.18 V VSD,
W 64 for the PMOS side output resistance
at 1.62 V and VCM_REF 1.1 V} 20 -320 0 0 0.2 0.2 {}
T {gm/Id 15, 12 um fingers to match the loads' row,
W 96 for a small VDSAT at 1.62 V and
VCM_REF 1.1 V and in the CMFB diode cascode,
L 1 for the P pole in the CM loop} 20 -230 0 0 0.2 0.2 {}
T {gm/Id 18, small drain on OUT,
X pole far above 360 MHz} 20 -100 0 0 0.2 0.2 {}
T {gm/Id 21 at 22 uA, area for flicker noise
at 1 MHz, wider loads OUT with more gate} 20 40 0 0 0.2 0.2 {}
T {as MLP} 760 -310 0 0 0.2 0.2 {}
T {as MCPP} 760 -210 0 0 0.2 0.2 {}
T {as MCNP} 760 -90 0 0 0.2 0.2 {}
T {as MINN} 760 40 0 0 0.2 0.2 {}
T {16 unit fingers, 8 VBN units} 620 130 0 0 0.2 0.2 {}
N 400 -360 600 -360 {lab=VDD}
N 400 -360 400 -330 {lab=VDD}
N 600 -360 600 -330 {lab=VDD}
N 440 -300 560 -300 {lab=CTRL}
N 400 -300 360 -300 {lab=VDD}
N 600 -300 640 -300 {lab=VDD}
N 400 -270 400 -230 {lab=PP}
N 600 -270 600 -230 {lab=PN}
N 440 -200 560 -200 {lab=VB_CP}
N 400 -200 360 -200 {lab=VDD}
N 600 -200 640 -200 {lab=VDD}
N 400 -170 400 -140 {lab=OUTP}
N 400 -140 400 -110 {lab=OUTP}
N 400 -140 340 -140 {lab=OUTP}
N 600 -170 600 -140 {lab=OUTN}
N 600 -140 600 -110 {lab=OUTN}
N 600 -140 660 -140 {lab=OUTN}
N 440 -80 560 -80 {lab=VB_CN}
N 400 -80 360 -80 {lab=VSS}
N 600 -80 640 -80 {lab=VSS}
N 400 -50 400 -10 {lab=XP}
N 600 -50 600 -10 {lab=XN}
N 360 20 320 20 {lab=INN}
N 640 20 680 20 {lab=INP}
N 400 20 440 20 {lab=VSS}
N 600 20 560 20 {lab=VSS}
N 400 50 400 80 {lab=TAIL}
N 600 50 600 80 {lab=TAIL}
N 400 80 500 80 {lab=TAIL}
N 500 80 600 80 {lab=TAIL}
N 500 80 500 110 {lab=TAIL}
N 460 140 420 140 {lab=VBN}
N 500 140 540 140 {lab=VSS}
N 500 170 500 200 {lab=VSS}
C {devices/iopin.sym} -20 -380 0 1 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -20 -350 0 1 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -20 -300 0 0 {name=p_INP lab=INP}
C {devices/ipin.sym} -20 -270 0 0 {name=p_INN lab=INN}
C {devices/opin.sym} 960 -160 0 0 {name=p_OUTP lab=OUTP}
C {devices/opin.sym} 960 -130 0 0 {name=p_OUTN lab=OUTN}
C {devices/ipin.sym} -20 -240 0 0 {name=p_VBN lab=VBN}
C {devices/ipin.sym} -20 -210 0 0 {name=p_VB_CN lab=VB_CN}
C {devices/ipin.sym} -20 -180 0 0 {name=p_VB_CP lab=VB_CP}
C {devices/ipin.sym} -20 -150 0 0 {name=p_CTRL lab=CTRL}
C {sky130_fd_pr/nfet_01v8.sym} 480 140 0 0 {name=MTAIL W=32 L=2 nf=16 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 20 0 1 {name=MINP W=48 L=0.5 nf=8 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 20 0 0 {name=MINN W=48 L=0.5 nf=8 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 -80 0 0 {name=MCNN W=12 L=0.5 nf=2 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 -80 0 1 {name=MCNP W=12 L=0.5 nf=2 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -200 0 0 {name=MCPN W=96 L=1 nf=8 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -200 0 1 {name=MCPP W=96 L=1 nf=8 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -300 0 0 {name=MLN W=64 L=1 nf=8 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -300 0 1 {name=MLP W=64 L=1 nf=8 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_wire.sym} 530 -360 0 0 {name=l1 lab=VDD}
C {devices/lab_wire.sym} 530 -300 0 0 {name=l2 lab=CTRL}
C {devices/lab_pin.sym} 360 -300 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 640 -300 0 1 {name=l4 lab=VDD}
C {devices/lab_wire.sym} 400 -250 0 0 {name=l5 lab=PP}
C {devices/lab_wire.sym} 600 -250 0 1 {name=l6 lab=PN}
C {devices/lab_wire.sym} 540 -200 0 0 {name=l7 lab=VB_CP}
C {devices/lab_pin.sym} 360 -200 0 0 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 640 -200 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 340 -140 0 0 {name=l10 lab=OUTP}
C {devices/lab_pin.sym} 660 -140 0 1 {name=l11 lab=OUTN}
C {devices/lab_wire.sym} 540 -80 0 0 {name=l12 lab=VB_CN}
C {devices/lab_pin.sym} 360 -80 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 640 -80 0 1 {name=l14 lab=VSS}
C {devices/lab_wire.sym} 400 -30 0 0 {name=l15 lab=XP}
C {devices/lab_wire.sym} 600 -30 0 1 {name=l16 lab=XN}
C {devices/lab_pin.sym} 320 20 0 0 {name=l17 lab=INN}
C {devices/lab_pin.sym} 680 20 0 1 {name=l18 lab=INP}
C {devices/lab_pin.sym} 440 20 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 560 20 0 0 {name=l20 lab=VSS}
C {devices/lab_wire.sym} 470 80 0 0 {name=l21 lab=TAIL}
C {devices/lab_pin.sym} 420 140 0 0 {name=l22 lab=VBN}
C {devices/lab_pin.sym} 540 140 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 500 200 0 0 {name=l24 lab=VSS}
