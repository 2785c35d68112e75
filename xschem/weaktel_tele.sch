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
T {gm/Id 21 at 20 uA, W 60 for flicker noise
at 1 MHz, as wide as the 110 uW goal allows,
since each output drives the other's gate} 20 40 0 0 0.2 0.2 {}
T {as MLP} 760 -310 0 0 0.2 0.2 {}
T {as MCPP} 760 -210 0 0 0.2 0.2 {}
T {as MCNP} 760 -90 0 0 0.2 0.2 {}
T {as MINN} 760 40 0 0 0.2 0.2 {}
T {Tail: 16 single 2/2 fingers, the CMFB half tail finger.
The kit's ss and ff models give one W 32 nf 16 device
3.9% more and 2.3% less current than 16 single fingers,
which would move the CMFB ratio with the corner} 1140 220 0 0 0.2 0.2 {}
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
N 320 230 320 220 {lab=TAIL}
N 280 260 260 260 {lab=VBN}
N 320 260 340 260 {lab=VSS}
N 320 290 320 300 {lab=VSS}
N 420 230 420 220 {lab=TAIL}
N 380 260 360 260 {lab=VBN}
N 420 260 440 260 {lab=VSS}
N 420 290 420 300 {lab=VSS}
N 520 230 520 220 {lab=TAIL}
N 480 260 460 260 {lab=VBN}
N 520 260 540 260 {lab=VSS}
N 520 290 520 300 {lab=VSS}
N 620 230 620 220 {lab=TAIL}
N 580 260 560 260 {lab=VBN}
N 620 260 640 260 {lab=VSS}
N 620 290 620 300 {lab=VSS}
N 720 230 720 220 {lab=TAIL}
N 680 260 660 260 {lab=VBN}
N 720 260 740 260 {lab=VSS}
N 720 290 720 300 {lab=VSS}
N 820 230 820 220 {lab=TAIL}
N 780 260 760 260 {lab=VBN}
N 820 260 840 260 {lab=VSS}
N 820 290 820 300 {lab=VSS}
N 920 230 920 220 {lab=TAIL}
N 880 260 860 260 {lab=VBN}
N 920 260 940 260 {lab=VSS}
N 920 290 920 300 {lab=VSS}
N 1020 230 1020 220 {lab=TAIL}
N 980 260 960 260 {lab=VBN}
N 1020 260 1040 260 {lab=VSS}
N 1020 290 1020 300 {lab=VSS}
N 320 350 320 340 {lab=TAIL}
N 280 380 260 380 {lab=VBN}
N 320 380 340 380 {lab=VSS}
N 320 410 320 420 {lab=VSS}
N 420 350 420 340 {lab=TAIL}
N 380 380 360 380 {lab=VBN}
N 420 380 440 380 {lab=VSS}
N 420 410 420 420 {lab=VSS}
N 520 350 520 340 {lab=TAIL}
N 480 380 460 380 {lab=VBN}
N 520 380 540 380 {lab=VSS}
N 520 410 520 420 {lab=VSS}
N 620 350 620 340 {lab=TAIL}
N 580 380 560 380 {lab=VBN}
N 620 380 640 380 {lab=VSS}
N 620 410 620 420 {lab=VSS}
N 720 350 720 340 {lab=TAIL}
N 680 380 660 380 {lab=VBN}
N 720 380 740 380 {lab=VSS}
N 720 410 720 420 {lab=VSS}
N 820 350 820 340 {lab=TAIL}
N 780 380 760 380 {lab=VBN}
N 820 380 840 380 {lab=VSS}
N 820 410 820 420 {lab=VSS}
N 920 350 920 340 {lab=TAIL}
N 880 380 860 380 {lab=VBN}
N 920 380 940 380 {lab=VSS}
N 920 410 920 420 {lab=VSS}
N 1020 350 1020 340 {lab=TAIL}
N 980 380 960 380 {lab=VBN}
N 1020 380 1040 380 {lab=VSS}
N 1020 410 1020 420 {lab=VSS}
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
C {sky130_fd_pr/nfet_01v8.sym} 620 20 0 1 {name=MINP W=60 L=0.5 nf=8 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 20 0 0 {name=MINN W=60 L=0.5 nf=8 model=nfet_01v8 spiceprefix=X}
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
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MTAIL1 W=2 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l100 lab=TAIL}
C {devices/lab_pin.sym} 260 260 0 0 {name=l101 lab=VBN}
C {devices/lab_pin.sym} 340 260 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 320 300 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=MTAIL2 W=2 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 0 {name=l104 lab=TAIL}
C {devices/lab_pin.sym} 360 260 0 0 {name=l105 lab=VBN}
C {devices/lab_pin.sym} 440 260 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 420 300 0 0 {name=l107 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 260 0 0 {name=MTAIL3 W=2 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 220 0 0 {name=l108 lab=TAIL}
C {devices/lab_pin.sym} 460 260 0 0 {name=l109 lab=VBN}
C {devices/lab_pin.sym} 540 260 0 1 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 520 300 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=MTAIL4 W=2 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l112 lab=TAIL}
C {devices/lab_pin.sym} 560 260 0 0 {name=l113 lab=VBN}
C {devices/lab_pin.sym} 640 260 0 1 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 620 300 0 0 {name=l115 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 260 0 0 {name=MTAIL5 W=2 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 220 0 0 {name=l116 lab=TAIL}
C {devices/lab_pin.sym} 660 260 0 0 {name=l117 lab=VBN}
C {devices/lab_pin.sym} 740 260 0 1 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 720 300 0 0 {name=l119 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=MTAIL6 W=2 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 0 {name=l120 lab=TAIL}
C {devices/lab_pin.sym} 760 260 0 0 {name=l121 lab=VBN}
C {devices/lab_pin.sym} 840 260 0 1 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 820 300 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MTAIL7 W=2 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 0 {name=l124 lab=TAIL}
C {devices/lab_pin.sym} 860 260 0 0 {name=l125 lab=VBN}
C {devices/lab_pin.sym} 940 260 0 1 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 920 300 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 260 0 0 {name=MTAIL8 W=2 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l128 lab=TAIL}
C {devices/lab_pin.sym} 960 260 0 0 {name=l129 lab=VBN}
C {devices/lab_pin.sym} 1040 260 0 1 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l131 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 380 0 0 {name=MTAIL9 W=2 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 340 0 0 {name=l132 lab=TAIL}
C {devices/lab_pin.sym} 260 380 0 0 {name=l133 lab=VBN}
C {devices/lab_pin.sym} 340 380 0 1 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 320 420 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 380 0 0 {name=MTAIL10 W=2 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 340 0 0 {name=l136 lab=TAIL}
C {devices/lab_pin.sym} 360 380 0 0 {name=l137 lab=VBN}
C {devices/lab_pin.sym} 440 380 0 1 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 420 420 0 0 {name=l139 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 380 0 0 {name=MTAIL11 W=2 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 340 0 0 {name=l140 lab=TAIL}
C {devices/lab_pin.sym} 460 380 0 0 {name=l141 lab=VBN}
C {devices/lab_pin.sym} 540 380 0 1 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 520 420 0 0 {name=l143 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 380 0 0 {name=MTAIL12 W=2 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 340 0 0 {name=l144 lab=TAIL}
C {devices/lab_pin.sym} 560 380 0 0 {name=l145 lab=VBN}
C {devices/lab_pin.sym} 640 380 0 1 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 620 420 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 380 0 0 {name=MTAIL13 W=2 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 340 0 0 {name=l148 lab=TAIL}
C {devices/lab_pin.sym} 660 380 0 0 {name=l149 lab=VBN}
C {devices/lab_pin.sym} 740 380 0 1 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 720 420 0 0 {name=l151 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 380 0 0 {name=MTAIL14 W=2 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 340 0 0 {name=l152 lab=TAIL}
C {devices/lab_pin.sym} 760 380 0 0 {name=l153 lab=VBN}
C {devices/lab_pin.sym} 840 380 0 1 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 820 420 0 0 {name=l155 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 380 0 0 {name=MTAIL15 W=2 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 340 0 0 {name=l156 lab=TAIL}
C {devices/lab_pin.sym} 860 380 0 0 {name=l157 lab=VBN}
C {devices/lab_pin.sym} 940 380 0 1 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 920 420 0 0 {name=l159 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 380 0 0 {name=MTAIL16 W=2 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 340 0 0 {name=l160 lab=TAIL}
C {devices/lab_pin.sym} 960 380 0 0 {name=l161 lab=VBN}
C {devices/lab_pin.sym} 1040 380 0 1 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 500 80 0 0 {name=l164 lab=TAIL}
