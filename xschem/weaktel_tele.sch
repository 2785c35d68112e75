v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weaktel_tele. Typed out by tools/typeout_sch.tcl from xschem/weaktel_tele.tab, so edit the table.} 0 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 0 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -200 20 0 0 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -200 40 0 0 {name=p_INP lab=INP}
C {devices/ipin.sym} -200 60 0 0 {name=p_INN lab=INN}
C {devices/opin.sym} -200 80 0 0 {name=p_OUTP lab=OUTP}
C {devices/opin.sym} -200 100 0 0 {name=p_OUTN lab=OUTN}
C {devices/ipin.sym} -200 120 0 0 {name=p_VBN lab=VBN}
C {devices/ipin.sym} -200 140 0 0 {name=p_VB_CN lab=VB_CN}
C {devices/ipin.sym} -200 160 0 0 {name=p_VB_CP lab=VB_CP}
C {devices/ipin.sym} -200 180 0 0 {name=p_CTRL lab=CTRL}
C {devices/lab_pin.sym} 20.0 -30.0 0 0 {name=l_MTAIL_D lab=TAIL}
C {devices/lab_pin.sym} -20.0 0.0 0 0 {name=l_MTAIL_G lab=VBN}
C {devices/lab_pin.sym} 20.0 30.0 0 0 {name=l_MTAIL_S lab=VSS}
C {devices/lab_pin.sym} 20.0 0.0 0 0 {name=l_MTAIL_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MTAIL W=32 L=2 nf=8 model=nfet_01v8 spiceprefix=X}
T {8 VBN units, 37 uA at tt} 40 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20.0 130.0 0 0 {name=l_MINP_D lab=XN}
C {devices/lab_pin.sym} -20.0 160.0 0 0 {name=l_MINP_G lab=INP}
C {devices/lab_pin.sym} 20.0 190.0 0 0 {name=l_MINP_S lab=TAIL}
C {devices/lab_pin.sym} 20.0 160.0 0 0 {name=l_MINP_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MINP W=48 L=0.5 nf=8 model=nfet_01v8 spiceprefix=X}
T {gm/Id 22 at 18 uA, area for flicker noise at 1 MHz, wider loads OUT with more gate} 40 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20.0 290.0 0 0 {name=l_MINN_D lab=XP}
C {devices/lab_pin.sym} -20.0 320.0 0 0 {name=l_MINN_G lab=INN}
C {devices/lab_pin.sym} 20.0 350.0 0 0 {name=l_MINN_S lab=TAIL}
C {devices/lab_pin.sym} 20.0 320.0 0 0 {name=l_MINN_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MINN W=48 L=0.5 nf=8 model=nfet_01v8 spiceprefix=X}
T {gm/Id 22 at 18 uA, area for flicker noise at 1 MHz, wider loads OUT with more gate} 40 360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20.0 450.0 0 0 {name=l_MCNN_D lab=OUTN}
C {devices/lab_pin.sym} -20.0 480.0 0 0 {name=l_MCNN_G lab=VB_CN}
C {devices/lab_pin.sym} 20.0 510.0 0 0 {name=l_MCNN_S lab=XN}
C {devices/lab_pin.sym} 20.0 480.0 0 0 {name=l_MCNN_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MCNN W=12 L=0.5 nf=2 model=nfet_01v8 spiceprefix=X}
T {gm/Id 18, small drain on OUT, X pole far above 360 MHz} 40 520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20.0 610.0 0 0 {name=l_MCNP_D lab=OUTP}
C {devices/lab_pin.sym} -20.0 640.0 0 0 {name=l_MCNP_G lab=VB_CN}
C {devices/lab_pin.sym} 20.0 670.0 0 0 {name=l_MCNP_S lab=XP}
C {devices/lab_pin.sym} 20.0 640.0 0 0 {name=l_MCNP_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MCNP W=12 L=0.5 nf=2 model=nfet_01v8 spiceprefix=X}
T {gm/Id 18, small drain on OUT, X pole far above 360 MHz} 40 680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20.0 830.0 0 0 {name=l_MCPN_D lab=OUTN}
C {devices/lab_pin.sym} -20.0 800.0 0 0 {name=l_MCPN_G lab=VB_CP}
C {devices/lab_pin.sym} 20.0 770.0 0 0 {name=l_MCPN_S lab=PN}
C {devices/lab_pin.sym} 20.0 800.0 0 0 {name=l_MCPN_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MCPN W=96 L=1 nf=8 model=pfet_01v8_lvt spiceprefix=X}
T {gm/Id 15, 12 um fingers to match the loads' row, W 96 for a small VDSAT at 1.62 V and VCM_REF 1.1 V and in the CMFB diode cascode, L 1 for the P pole in the CM loop} 40 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20.0 990.0 0 0 {name=l_MCPP_D lab=OUTP}
C {devices/lab_pin.sym} -20.0 960.0 0 0 {name=l_MCPP_G lab=VB_CP}
C {devices/lab_pin.sym} 20.0 930.0 0 0 {name=l_MCPP_S lab=PP}
C {devices/lab_pin.sym} 20.0 960.0 0 0 {name=l_MCPP_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 960 0 0 {name=MCPP W=96 L=1 nf=8 model=pfet_01v8_lvt spiceprefix=X}
T {gm/Id 15, 12 um fingers to match the loads' row, W 96 for a small VDSAT at 1.62 V and VCM_REF 1.1 V and in the CMFB diode cascode, L 1 for the P pole in the CM loop} 40 1000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20.0 1150.0 0 0 {name=l_MLN_D lab=PN}
C {devices/lab_pin.sym} -20.0 1120.0 0 0 {name=l_MLN_G lab=CTRL}
C {devices/lab_pin.sym} 20.0 1090.0 0 0 {name=l_MLN_S lab=VDD}
C {devices/lab_pin.sym} 20.0 1120.0 0 0 {name=l_MLN_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1120 0 0 {name=MLN W=64 L=1 nf=8 model=pfet_01v8_lvt spiceprefix=X}
T {gm/Id 15 at ss 0 C, saturated at 0.18 V VSD, W 64 for the PMOS side output resistance at 1.62 V and VCM_REF 1.1 V} 40 1160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420.0 30.0 0 0 {name=l_MLP_D lab=PP}
C {devices/lab_pin.sym} 380.0 0.0 0 0 {name=l_MLP_G lab=CTRL}
C {devices/lab_pin.sym} 420.0 -30.0 0 0 {name=l_MLP_S lab=VDD}
C {devices/lab_pin.sym} 420.0 0.0 0 0 {name=l_MLP_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MLP W=64 L=1 nf=8 model=pfet_01v8_lvt spiceprefix=X}
T {gm/Id 15 at ss 0 C, saturated at 0.18 V VSD, W 64 for the PMOS side output resistance at 1.62 V and VCM_REF 1.1 V} 440 40 0 0 0.2 0.2 {}
