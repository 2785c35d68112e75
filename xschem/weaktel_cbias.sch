v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weaktel_cbias. Typed out by tools/typeout_sch.tcl from xschem/weaktel_cbias.tab, so edit the table.} 0 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 0 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -200 20 0 0 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -200 40 0 0 {name=p_VBN lab=VBN}
C {devices/ipin.sym} -200 60 0 0 {name=p_VCM_REF lab=VCM_REF}
C {devices/opin.sym} -200 80 0 0 {name=p_VB_CN lab=VB_CN}
C {devices/opin.sym} -200 100 0 0 {name=p_VB_CP lab=VB_CP}
C {devices/lab_pin.sym} 0.0 -30.0 0 0 {name=l_RTOP_P lab=VDD}
C {devices/lab_pin.sym} 0.0 30.0 0 0 {name=l_RTOP_M lab=NQ}
C {devices/lab_pin.sym} -20.0 0.0 0 0 {name=l_RTOP_B lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 0 0 0 {name=RTOP L=75 model=res_high_po_0p69 spiceprefix=X}
T {41 kohm, drops 0.18 to 0.24 V (ss to ff), tracking the loads' VDSAT and leaving the CMFB diode cascode room at ff} 40 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20.0 190.0 0 0 {name=l_MPCAS_D lab=VB_CP}
C {devices/lab_pin.sym} -20.0 160.0 0 0 {name=l_MPCAS_G lab=VB_CP}
C {devices/lab_pin.sym} 20.0 130.0 0 0 {name=l_MPCAS_S lab=NQ}
C {devices/lab_pin.sym} 20.0 160.0 0 0 {name=l_MPCAS_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=MPCAS W=24 L=1 nf=4 model=pfet_01v8_lvt spiceprefix=X}
T {PMOS cascode density at 1 unit} 40 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20.0 290.0 0 0 {name=l_MNSP_D lab=VB_CP}
C {devices/lab_pin.sym} -20.0 320.0 0 0 {name=l_MNSP_G lab=VBN}
C {devices/lab_pin.sym} 20.0 350.0 0 0 {name=l_MNSP_S lab=VSS}
C {devices/lab_pin.sym} 20.0 320.0 0 0 {name=l_MNSP_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MNSP W=4 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
T {1 VBN unit} 40 360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20.0 450.0 0 0 {name=l_MNSR_D lab=TREP}
C {devices/lab_pin.sym} -20.0 480.0 0 0 {name=l_MNSR_G lab=VBN}
C {devices/lab_pin.sym} 20.0 510.0 0 0 {name=l_MNSR_S lab=VSS}
C {devices/lab_pin.sym} 20.0 480.0 0 0 {name=l_MNSR_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MNSR W=4 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
T {1 VBN unit, shared by MREP and MNSH} 40 520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20.0 610.0 0 0 {name=l_MREP_D lab=VDD}
C {devices/lab_pin.sym} -20.0 640.0 0 0 {name=l_MREP_G lab=VCM_REF}
C {devices/lab_pin.sym} 20.0 670.0 0 0 {name=l_MREP_S lab=TREP}
C {devices/lab_pin.sym} 20.0 640.0 0 0 {name=l_MREP_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MREP W=5 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
T {input pair density at 2.2 uA, TREP copies the tail} 40 680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0.0 770.0 0 0 {name=l_RSRCA_P lab=VDD}
C {devices/lab_pin.sym} 0.0 830.0 0 0 {name=l_RSRCA_M lab=NQS1}
C {devices/lab_pin.sym} -20.0 800.0 0 0 {name=l_RSRCA_B lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 800 0 0 {name=RSRCA L=75 model=res_high_po_0p69 spiceprefix=X}
T {with RSRCB twice RTOP, so the feed carries half a unit at the RTOP drop} 40 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0.0 930.0 0 0 {name=l_RSRCB_P lab=NQS1}
C {devices/lab_pin.sym} 0.0 990.0 0 0 {name=l_RSRCB_M lab=NQS}
C {devices/lab_pin.sym} -20.0 960.0 0 0 {name=l_RSRCB_B lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 960 0 0 {name=RSRCB L=75 model=res_high_po_0p69 spiceprefix=X}
T {as RSRCA} 40 1000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20.0 1150.0 0 0 {name=l_MPSCAS_D lab=VB_CN}
C {devices/lab_pin.sym} -20.0 1120.0 0 0 {name=l_MPSCAS_G lab=VB_CP}
C {devices/lab_pin.sym} 20.0 1090.0 0 0 {name=l_MPSCAS_S lab=NQS}
C {devices/lab_pin.sym} 20.0 1120.0 0 0 {name=l_MPSCAS_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1120 0 0 {name=MPSCAS W=12 L=1 nf=2 model=pfet_01v8_lvt spiceprefix=X}
T {half of MPCAS, holds NQS at the RTOP drop} 40 1160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420.0 -30.0 0 0 {name=l_MNSH_D lab=VB_CN}
C {devices/lab_pin.sym} 380.0 0.0 0 0 {name=l_MNSH_G lab=VB_CN}
C {devices/lab_pin.sym} 420.0 30.0 0 0 {name=l_MNSH_S lab=TREP}
C {devices/lab_pin.sym} 420.0 0.0 0 0 {name=l_MNSH_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNSH W=1 L=6 nf=1 model=nfet_01v8 spiceprefix=X}
T {L 6 for 0.12 V or more of input pair VDS margin at 1.62 V, which the NMOS side output resistance needs} 440 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400.0 130.0 0 0 {name=l_CW_VB_CP_p lab=VB_CP}
C {devices/lab_pin.sym} 400.0 190.0 0 0 {name=l_CW_VB_CP_m lab=VSS}
C {devices/capa.sym} 400 160 0 0 {name=CW_VB_CP value=15f}
T {estimated route to the core's PMOS cascode rows} 440 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400.0 290.0 0 0 {name=l_CW_VB_CN_p lab=VB_CN}
C {devices/lab_pin.sym} 400.0 350.0 0 0 {name=l_CW_VB_CN_m lab=VSS}
C {devices/capa.sym} 400 320 0 0 {name=CW_VB_CN value=10f}
T {estimated route to the core's NMOS cascode row} 440 360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400.0 450.0 0 0 {name=l_CW_NQ_p lab=NQ}
C {devices/lab_pin.sym} 400.0 510.0 0 0 {name=l_CW_NQ_m lab=VSS}
C {devices/capa.sym} 400 480 0 0 {name=CW_NQ value=5f}
T {estimated short strap} 440 520 0 0 0.2 0.2 {}
