v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weaktel_bias. Typed out by tools/typeout_sch.tcl from xschem/weaktel_bias.tab, so edit the table.} 0 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 0 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -200 20 0 0 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -200 40 0 0 {name=p_TRIM3 lab=TRIM3}
C {devices/ipin.sym} -200 60 0 0 {name=p_TRIM2 lab=TRIM2}
C {devices/ipin.sym} -200 80 0 0 {name=p_TRIM1 lab=TRIM1}
C {devices/ipin.sym} -200 100 0 0 {name=p_TRIM0 lab=TRIM0}
C {devices/opin.sym} -200 120 0 0 {name=p_VBN lab=VBN}
C {devices/iopin.sym} -200 140 0 0 {name=p_ITEST lab=ITEST}
C {devices/lab_pin.sym} 20.0 -30.0 0 0 {name=l_M1_D lab=N1}
C {devices/lab_pin.sym} -20.0 0.0 0 0 {name=l_M1_G lab=N1}
C {devices/lab_pin.sym} 20.0 30.0 0 0 {name=l_M1_S lab=VSS}
C {devices/lab_pin.sym} 20.0 0.0 0 0 {name=l_M1_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=22 L=1 nf=2 model=nfet_01v8 spiceprefix=X}
T {unit, gm/Id 22 at 4.7 uA} 40 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20.0 130.0 0 0 {name=l_M2_D lab=D2}
C {devices/lab_pin.sym} -20.0 160.0 0 0 {name=l_M2_G lab=N1}
C {devices/lab_pin.sym} 20.0 190.0 0 0 {name=l_M2_S lab=NR}
C {devices/lab_pin.sym} 20.0 160.0 0 0 {name=l_M2_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M2 W=176 L=1 nf=16 model=nfet_01v8 spiceprefix=X}
T {K = 8, gm/Id 24} 40 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0.0 290.0 0 0 {name=l_R1_P lab=NR}
C {devices/lab_pin.sym} 0.0 350.0 0 0 {name=l_R1_M lab=VSS}
C {devices/lab_pin.sym} -20.0 320.0 0 0 {name=l_R1_B lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 320 0 0 {name=R1 L=26.7 model=res_high_po_0p69 spiceprefix=X}
T {12.9 kohm, ITEST 5.6 uA at code 1000, tt, with the extracted core} 40 360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20.0 450.0 0 0 {name=l_MNC1_D lab=N1C}
C {devices/lab_pin.sym} -20.0 480.0 0 0 {name=l_MNC1_G lab=N1C}
C {devices/lab_pin.sym} 20.0 510.0 0 0 {name=l_MNC1_S lab=N1}
C {devices/lab_pin.sym} 20.0 480.0 0 0 {name=l_MNC1_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=MNC1 W=10 L=1 nf=2 model=nfet_01v8_lvt spiceprefix=X}
T {cascode bias, lvt for headroom at ss} 40 520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20.0 610.0 0 0 {name=l_MNC2_D lab=PG}
C {devices/lab_pin.sym} -20.0 640.0 0 0 {name=l_MNC2_G lab=N1C}
C {devices/lab_pin.sym} 20.0 670.0 0 0 {name=l_MNC2_S lab=D2}
C {devices/lab_pin.sym} 20.0 640.0 0 0 {name=l_MNC2_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 640 0 0 {name=MNC2 W=10 L=1 nf=2 model=nfet_01v8_lvt spiceprefix=X}
T {keeps M2 drain off VDD} 40 680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20.0 830.0 0 0 {name=l_MP1_D lab=X1}
C {devices/lab_pin.sym} -20.0 800.0 0 0 {name=l_MP1_G lab=PG}
C {devices/lab_pin.sym} 20.0 770.0 0 0 {name=l_MP1_S lab=VDD}
C {devices/lab_pin.sym} 20.0 800.0 0 0 {name=l_MP1_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MP1 W=34 L=4 nf=34 model=pfet_01v8_lvt spiceprefix=X}
T {34 DAC units} 40 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20.0 990.0 0 0 {name=l_MPC1_D lab=N1C}
C {devices/lab_pin.sym} -20.0 960.0 0 0 {name=l_MPC1_G lab=PCD}
C {devices/lab_pin.sym} 20.0 930.0 0 0 {name=l_MPC1_S lab=X1}
C {devices/lab_pin.sym} 20.0 960.0 0 0 {name=l_MPC1_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 960 0 0 {name=MPC1 W=16 L=1 nf=4 model=pfet_01v8_lvt spiceprefix=X}
T {same VSD on MP1 and MP2} 40 1000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20.0 1150.0 0 0 {name=l_MP2_D lab=X2}
C {devices/lab_pin.sym} -20.0 1120.0 0 0 {name=l_MP2_G lab=PG}
C {devices/lab_pin.sym} 20.0 1090.0 0 0 {name=l_MP2_S lab=VDD}
C {devices/lab_pin.sym} 20.0 1120.0 0 0 {name=l_MP2_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1120 0 0 {name=MP2 W=34 L=4 nf=34 model=pfet_01v8_lvt spiceprefix=X}
T {34 DAC units, DAC reference} 40 1160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420.0 30.0 0 0 {name=l_MPC2_D lab=PG}
C {devices/lab_pin.sym} 380.0 0.0 0 0 {name=l_MPC2_G lab=PCD}
C {devices/lab_pin.sym} 420.0 -30.0 0 0 {name=l_MPC2_S lab=X2}
C {devices/lab_pin.sym} 420.0 0.0 0 0 {name=l_MPC2_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MPC2 W=16 L=1 nf=4 model=pfet_01v8_lvt spiceprefix=X}
T {same density as MDC} 440 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420.0 190.0 0 0 {name=l_MPB_D lab=PCD}
C {devices/lab_pin.sym} 380.0 160.0 0 0 {name=l_MPB_G lab=PCD}
C {devices/lab_pin.sym} 420.0 130.0 0 0 {name=l_MPB_S lab=VDD}
C {devices/lab_pin.sym} 420.0 160.0 0 0 {name=l_MPB_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 160 0 0 {name=MPB W=1 L=8 nf=1 model=pfet_01v8_lvt spiceprefix=X}
T {VSD of MP and DAC units 0.2 to 0.35 V} 440 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420.0 290.0 0 0 {name=l_MNB_D lab=PCD}
C {devices/lab_pin.sym} 380.0 320.0 0 0 {name=l_MNB_G lab=N1}
C {devices/lab_pin.sym} 420.0 350.0 0 0 {name=l_MNB_S lab=VSS}
C {devices/lab_pin.sym} 420.0 320.0 0 0 {name=l_MNB_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=MNB W=2.75 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
T {M1 / 8, 0.6 uA} 440 360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420.0 510.0 0 0 {name=l_MS1A_D lab=SA}
C {devices/lab_pin.sym} 380.0 480.0 0 0 {name=l_MS1A_G lab=VSS}
C {devices/lab_pin.sym} 420.0 450.0 0 0 {name=l_MS1A_S lab=VDD}
C {devices/lab_pin.sym} 420.0 480.0 0 0 {name=l_MS1A_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 480 0 0 {name=MS1A W=0.42 L=20 nf=1 model=pfet_01v8 spiceprefix=X}
T {L 100 in five, 0.06 to 0.17 uA} 440 520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420.0 670.0 0 0 {name=l_MS1B_D lab=SB}
C {devices/lab_pin.sym} 380.0 640.0 0 0 {name=l_MS1B_G lab=VSS}
C {devices/lab_pin.sym} 420.0 610.0 0 0 {name=l_MS1B_S lab=SA}
C {devices/lab_pin.sym} 420.0 640.0 0 0 {name=l_MS1B_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 640 0 0 {name=MS1B W=0.42 L=20 nf=1 model=pfet_01v8 spiceprefix=X}
T {as MS1A} 440 680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420.0 830.0 0 0 {name=l_MS1C_D lab=SC}
C {devices/lab_pin.sym} 380.0 800.0 0 0 {name=l_MS1C_G lab=VSS}
C {devices/lab_pin.sym} 420.0 770.0 0 0 {name=l_MS1C_S lab=SB}
C {devices/lab_pin.sym} 420.0 800.0 0 0 {name=l_MS1C_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MS1C W=0.42 L=20 nf=1 model=pfet_01v8 spiceprefix=X}
T {as MS1A} 440 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420.0 990.0 0 0 {name=l_MS1D_D lab=SD}
C {devices/lab_pin.sym} 380.0 960.0 0 0 {name=l_MS1D_G lab=VSS}
C {devices/lab_pin.sym} 420.0 930.0 0 0 {name=l_MS1D_S lab=SC}
C {devices/lab_pin.sym} 420.0 960.0 0 0 {name=l_MS1D_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 960 0 0 {name=MS1D W=0.42 L=20 nf=1 model=pfet_01v8 spiceprefix=X}
T {as MS1A} 440 1000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420.0 1150.0 0 0 {name=l_MS1E_D lab=SU}
C {devices/lab_pin.sym} 380.0 1120.0 0 0 {name=l_MS1E_G lab=VSS}
C {devices/lab_pin.sym} 420.0 1090.0 0 0 {name=l_MS1E_S lab=SD}
C {devices/lab_pin.sym} 420.0 1120.0 0 0 {name=l_MS1E_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1120 0 0 {name=MS1E W=0.42 L=20 nf=1 model=pfet_01v8 spiceprefix=X}
T {as MS1A} 440 1160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820.0 -30.0 0 0 {name=l_MS2_D lab=SU}
C {devices/lab_pin.sym} 780.0 0.0 0 0 {name=l_MS2_G lab=N1}
C {devices/lab_pin.sym} 820.0 30.0 0 0 {name=l_MS2_S lab=VSS}
C {devices/lab_pin.sym} 820.0 0.0 0 0 {name=l_MS2_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MS2 W=4 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
T {sinks 0.6 uA, over three times the pull-up} 840 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820.0 130.0 0 0 {name=l_MS3_D lab=PG}
C {devices/lab_pin.sym} 780.0 160.0 0 0 {name=l_MS3_G lab=SU}
C {devices/lab_pin.sym} 820.0 190.0 0 0 {name=l_MS3_S lab=N1}
C {devices/lab_pin.sym} 820.0 160.0 0 0 {name=l_MS3_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=MS3 W=1 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
T {kick, VGS below zero once running} 840 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820.0 290.0 0 0 {name=l_MS4_D lab=PCD}
C {devices/lab_pin.sym} 780.0 320.0 0 0 {name=l_MS4_G lab=SU}
C {devices/lab_pin.sym} 820.0 350.0 0 0 {name=l_MS4_S lab=N1}
C {devices/lab_pin.sym} 820.0 320.0 0 0 {name=l_MS4_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=MS4 W=1 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
T {turns the cascodes on from zero} 840 360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820.0 510.0 0 0 {name=l_MD26_D lab=XD}
C {devices/lab_pin.sym} 780.0 480.0 0 0 {name=l_MD26_G lab=PG}
C {devices/lab_pin.sym} 820.0 450.0 0 0 {name=l_MD26_S lab=VDD}
C {devices/lab_pin.sym} 820.0 480.0 0 0 {name=l_MD26_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 480 0 0 {name=MD26 W=26 L=4 nf=26 model=pfet_01v8_lvt spiceprefix=X}
T {26 units always on} 840 520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820.0 670.0 0 0 {name=l_MD8_D lab=XD}
C {devices/lab_pin.sym} 780.0 640.0 0 0 {name=l_MD8_G lab=GB3}
C {devices/lab_pin.sym} 820.0 610.0 0 0 {name=l_MD8_S lab=VDD}
C {devices/lab_pin.sym} 820.0 640.0 0 0 {name=l_MD8_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 640 0 0 {name=MD8 W=8 L=4 nf=8 model=pfet_01v8_lvt spiceprefix=X}
T {8 units} 840 680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820.0 830.0 0 0 {name=l_MD4_D lab=XD}
C {devices/lab_pin.sym} 780.0 800.0 0 0 {name=l_MD4_G lab=GB2}
C {devices/lab_pin.sym} 820.0 770.0 0 0 {name=l_MD4_S lab=VDD}
C {devices/lab_pin.sym} 820.0 800.0 0 0 {name=l_MD4_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=MD4 W=4 L=4 nf=4 model=pfet_01v8_lvt spiceprefix=X}
T {4 units} 840 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820.0 990.0 0 0 {name=l_MD2_D lab=XD}
C {devices/lab_pin.sym} 780.0 960.0 0 0 {name=l_MD2_G lab=GB1}
C {devices/lab_pin.sym} 820.0 930.0 0 0 {name=l_MD2_S lab=VDD}
C {devices/lab_pin.sym} 820.0 960.0 0 0 {name=l_MD2_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 960 0 0 {name=MD2 W=2 L=4 nf=2 model=pfet_01v8_lvt spiceprefix=X}
T {2 units} 840 1000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820.0 1150.0 0 0 {name=l_MD1_D lab=XD}
C {devices/lab_pin.sym} 780.0 1120.0 0 0 {name=l_MD1_G lab=GB0}
C {devices/lab_pin.sym} 820.0 1090.0 0 0 {name=l_MD1_S lab=VDD}
C {devices/lab_pin.sym} 820.0 1120.0 0 0 {name=l_MD1_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1120 0 0 {name=MD1 W=1 L=4 nf=1 model=pfet_01v8_lvt spiceprefix=X}
T {1 unit} 840 1160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220.0 30.0 0 0 {name=l_MDC_D lab=VBN}
C {devices/lab_pin.sym} 1180.0 0.0 0 0 {name=l_MDC_G lab=PCD}
C {devices/lab_pin.sym} 1220.0 -30.0 0 0 {name=l_MDC_S lab=XD}
C {devices/lab_pin.sym} 1220.0 0.0 0 0 {name=l_MDC_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MDC W=16 L=1 nf=4 model=pfet_01v8_lvt spiceprefix=X}
T {shared cascode, supply rejection} 1240 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220.0 130.0 0 0 {name=l_MI3N_D lab=TB3}
C {devices/lab_pin.sym} 1180.0 160.0 0 0 {name=l_MI3N_G lab=TRIM3}
C {devices/lab_pin.sym} 1220.0 190.0 0 0 {name=l_MI3N_S lab=VSS}
C {devices/lab_pin.sym} 1220.0 160.0 0 0 {name=l_MI3N_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=MI3N W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {static inverter} 1240 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220.0 350.0 0 0 {name=l_MI3P_D lab=TB3}
C {devices/lab_pin.sym} 1180.0 320.0 0 0 {name=l_MI3P_G lab=TRIM3}
C {devices/lab_pin.sym} 1220.0 290.0 0 0 {name=l_MI3P_S lab=VDD}
C {devices/lab_pin.sym} 1220.0 320.0 0 0 {name=l_MI3P_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 320 0 0 {name=MI3P W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {static inverter} 1240 360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220.0 450.0 0 0 {name=l_MT3N_D lab=GB3}
C {devices/lab_pin.sym} 1180.0 480.0 0 0 {name=l_MT3N_G lab=TRIM3}
C {devices/lab_pin.sym} 1220.0 510.0 0 0 {name=l_MT3N_S lab=PG}
C {devices/lab_pin.sym} 1220.0 480.0 0 0 {name=l_MT3N_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=MT3N W=0.42 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
T {gate switch, L 0.5 for leakage} 1240 520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220.0 670.0 0 0 {name=l_MT3P_D lab=GB3}
C {devices/lab_pin.sym} 1180.0 640.0 0 0 {name=l_MT3P_G lab=TB3}
C {devices/lab_pin.sym} 1220.0 610.0 0 0 {name=l_MT3P_S lab=PG}
C {devices/lab_pin.sym} 1220.0 640.0 0 0 {name=l_MT3P_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 640 0 0 {name=MT3P W=0.42 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
T {gate switch, L 0.5 for leakage} 1240 680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220.0 830.0 0 0 {name=l_MO3_D lab=GB3}
C {devices/lab_pin.sym} 1180.0 800.0 0 0 {name=l_MO3_G lab=TRIM3}
C {devices/lab_pin.sym} 1220.0 770.0 0 0 {name=l_MO3_S lab=VDD}
C {devices/lab_pin.sym} 1220.0 800.0 0 0 {name=l_MO3_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MO3 W=0.42 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
T {off bit gate to VDD} 1240 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220.0 930.0 0 0 {name=l_MI2N_D lab=TB2}
C {devices/lab_pin.sym} 1180.0 960.0 0 0 {name=l_MI2N_G lab=TRIM2}
C {devices/lab_pin.sym} 1220.0 990.0 0 0 {name=l_MI2N_S lab=VSS}
C {devices/lab_pin.sym} 1220.0 960.0 0 0 {name=l_MI2N_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=MI2N W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {static inverter} 1240 1000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220.0 1150.0 0 0 {name=l_MI2P_D lab=TB2}
C {devices/lab_pin.sym} 1180.0 1120.0 0 0 {name=l_MI2P_G lab=TRIM2}
C {devices/lab_pin.sym} 1220.0 1090.0 0 0 {name=l_MI2P_S lab=VDD}
C {devices/lab_pin.sym} 1220.0 1120.0 0 0 {name=l_MI2P_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1120 0 0 {name=MI2P W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {static inverter} 1240 1160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620.0 -30.0 0 0 {name=l_MT2N_D lab=GB2}
C {devices/lab_pin.sym} 1580.0 0.0 0 0 {name=l_MT2N_G lab=TRIM2}
C {devices/lab_pin.sym} 1620.0 30.0 0 0 {name=l_MT2N_S lab=PG}
C {devices/lab_pin.sym} 1620.0 0.0 0 0 {name=l_MT2N_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MT2N W=0.42 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
T {gate switch, L 0.5 for leakage} 1640 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620.0 190.0 0 0 {name=l_MT2P_D lab=GB2}
C {devices/lab_pin.sym} 1580.0 160.0 0 0 {name=l_MT2P_G lab=TB2}
C {devices/lab_pin.sym} 1620.0 130.0 0 0 {name=l_MT2P_S lab=PG}
C {devices/lab_pin.sym} 1620.0 160.0 0 0 {name=l_MT2P_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 160 0 0 {name=MT2P W=0.42 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
T {gate switch, L 0.5 for leakage} 1640 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620.0 350.0 0 0 {name=l_MO2_D lab=GB2}
C {devices/lab_pin.sym} 1580.0 320.0 0 0 {name=l_MO2_G lab=TRIM2}
C {devices/lab_pin.sym} 1620.0 290.0 0 0 {name=l_MO2_S lab=VDD}
C {devices/lab_pin.sym} 1620.0 320.0 0 0 {name=l_MO2_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 320 0 0 {name=MO2 W=0.42 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
T {off bit gate to VDD} 1640 360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620.0 450.0 0 0 {name=l_MI1N_D lab=TB1}
C {devices/lab_pin.sym} 1580.0 480.0 0 0 {name=l_MI1N_G lab=TRIM1}
C {devices/lab_pin.sym} 1620.0 510.0 0 0 {name=l_MI1N_S lab=VSS}
C {devices/lab_pin.sym} 1620.0 480.0 0 0 {name=l_MI1N_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 480 0 0 {name=MI1N W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {static inverter} 1640 520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620.0 670.0 0 0 {name=l_MI1P_D lab=TB1}
C {devices/lab_pin.sym} 1580.0 640.0 0 0 {name=l_MI1P_G lab=TRIM1}
C {devices/lab_pin.sym} 1620.0 610.0 0 0 {name=l_MI1P_S lab=VDD}
C {devices/lab_pin.sym} 1620.0 640.0 0 0 {name=l_MI1P_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 640 0 0 {name=MI1P W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {static inverter} 1640 680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620.0 770.0 0 0 {name=l_MT1N_D lab=GB1}
C {devices/lab_pin.sym} 1580.0 800.0 0 0 {name=l_MT1N_G lab=TRIM1}
C {devices/lab_pin.sym} 1620.0 830.0 0 0 {name=l_MT1N_S lab=PG}
C {devices/lab_pin.sym} 1620.0 800.0 0 0 {name=l_MT1N_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=MT1N W=0.42 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
T {gate switch, L 0.5 for leakage} 1640 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620.0 990.0 0 0 {name=l_MT1P_D lab=GB1}
C {devices/lab_pin.sym} 1580.0 960.0 0 0 {name=l_MT1P_G lab=TB1}
C {devices/lab_pin.sym} 1620.0 930.0 0 0 {name=l_MT1P_S lab=PG}
C {devices/lab_pin.sym} 1620.0 960.0 0 0 {name=l_MT1P_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 960 0 0 {name=MT1P W=0.42 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
T {gate switch, L 0.5 for leakage} 1640 1000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620.0 1150.0 0 0 {name=l_MO1_D lab=GB1}
C {devices/lab_pin.sym} 1580.0 1120.0 0 0 {name=l_MO1_G lab=TRIM1}
C {devices/lab_pin.sym} 1620.0 1090.0 0 0 {name=l_MO1_S lab=VDD}
C {devices/lab_pin.sym} 1620.0 1120.0 0 0 {name=l_MO1_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1120 0 0 {name=MO1 W=0.42 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
T {off bit gate to VDD} 1640 1160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020.0 -30.0 0 0 {name=l_MI0N_D lab=TB0}
C {devices/lab_pin.sym} 1980.0 0.0 0 0 {name=l_MI0N_G lab=TRIM0}
C {devices/lab_pin.sym} 2020.0 30.0 0 0 {name=l_MI0N_S lab=VSS}
C {devices/lab_pin.sym} 2020.0 0.0 0 0 {name=l_MI0N_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MI0N W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
T {static inverter} 2040 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020.0 190.0 0 0 {name=l_MI0P_D lab=TB0}
C {devices/lab_pin.sym} 1980.0 160.0 0 0 {name=l_MI0P_G lab=TRIM0}
C {devices/lab_pin.sym} 2020.0 130.0 0 0 {name=l_MI0P_S lab=VDD}
C {devices/lab_pin.sym} 2020.0 160.0 0 0 {name=l_MI0P_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 160 0 0 {name=MI0P W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {static inverter} 2040 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020.0 290.0 0 0 {name=l_MT0N_D lab=GB0}
C {devices/lab_pin.sym} 1980.0 320.0 0 0 {name=l_MT0N_G lab=TRIM0}
C {devices/lab_pin.sym} 2020.0 350.0 0 0 {name=l_MT0N_S lab=PG}
C {devices/lab_pin.sym} 2020.0 320.0 0 0 {name=l_MT0N_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 320 0 0 {name=MT0N W=0.42 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
T {gate switch, L 0.5 for leakage} 2040 360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020.0 510.0 0 0 {name=l_MT0P_D lab=GB0}
C {devices/lab_pin.sym} 1980.0 480.0 0 0 {name=l_MT0P_G lab=TB0}
C {devices/lab_pin.sym} 2020.0 450.0 0 0 {name=l_MT0P_S lab=PG}
C {devices/lab_pin.sym} 2020.0 480.0 0 0 {name=l_MT0P_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 480 0 0 {name=MT0P W=0.42 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
T {gate switch, L 0.5 for leakage} 2040 520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020.0 670.0 0 0 {name=l_MO0_D lab=GB0}
C {devices/lab_pin.sym} 1980.0 640.0 0 0 {name=l_MO0_G lab=TRIM0}
C {devices/lab_pin.sym} 2020.0 610.0 0 0 {name=l_MO0_S lab=VDD}
C {devices/lab_pin.sym} 2020.0 640.0 0 0 {name=l_MO0_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 640 0 0 {name=MO0 W=0.42 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
T {off bit gate to VDD} 2040 680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020.0 770.0 0 0 {name=l_MVBN_D lab=VBN}
C {devices/lab_pin.sym} 1980.0 800.0 0 0 {name=l_MVBN_G lab=VBN}
C {devices/lab_pin.sym} 2020.0 830.0 0 0 {name=l_MVBN_S lab=VSS}
C {devices/lab_pin.sym} 2020.0 800.0 0 0 {name=l_MVBN_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=MVBN W=4 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
T {current unit, 5.6 uA at code 1000} 2040 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020.0 930.0 0 0 {name=l_MTEST_D lab=ITEST}
C {devices/lab_pin.sym} 1980.0 960.0 0 0 {name=l_MTEST_G lab=VBN}
C {devices/lab_pin.sym} 2020.0 990.0 0 0 {name=l_MTEST_S lab=VSS}
C {devices/lab_pin.sym} 2020.0 960.0 0 0 {name=l_MTEST_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 960 0 0 {name=MTEST W=4 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
T {one unit} 2040 1000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000.0 1090.0 0 0 {name=l_CW_VBN_p lab=VBN}
C {devices/lab_pin.sym} 2000.0 1150.0 0 0 {name=l_CW_VBN_m lab=VSS}
C {devices/capa.sym} 2000 1120 0 0 {name=CW_VBN value=20f}
T {estimated route to the core's tail row and the cascode bias} 2040 1160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400.0 -30.0 0 0 {name=l_CW_PG_p lab=PG}
C {devices/lab_pin.sym} 2400.0 30.0 0 0 {name=l_CW_PG_m lab=VSS}
C {devices/capa.sym} 2400 0 0 0 {name=CW_PG value=10f}
T {estimated gate line along the DAC and the mirror pair} 2440 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400.0 130.0 0 0 {name=l_CW_PCD_p lab=PCD}
C {devices/lab_pin.sym} 2400.0 190.0 0 0 {name=l_CW_PCD_m lab=VSS}
C {devices/capa.sym} 2400 160 0 0 {name=CW_PCD value=5f}
T {estimated cascode gate line} 2440 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400.0 290.0 0 0 {name=l_CW_N1_p lab=N1}
C {devices/lab_pin.sym} 2400.0 350.0 0 0 {name=l_CW_N1_m lab=VSS}
C {devices/capa.sym} 2400 320 0 0 {name=CW_N1 value=5f}
T {estimated short strap} 2440 360 0 0 0.2 0.2 {}
