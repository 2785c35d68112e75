v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weaktel_cmfb. Typed out by tools/typeout_sch.tcl from xschem/weaktel_cmfb.tab, so edit the table.} 0 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 0 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -200 20 0 0 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -200 40 0 0 {name=p_OUTP lab=OUTP}
C {devices/ipin.sym} -200 60 0 0 {name=p_OUTN lab=OUTN}
C {devices/ipin.sym} -200 80 0 0 {name=p_VCM_REF lab=VCM_REF}
C {devices/ipin.sym} -200 100 0 0 {name=p_VBN lab=VBN}
C {devices/ipin.sym} -200 120 0 0 {name=p_VB_CP lab=VB_CP}
C {devices/opin.sym} -200 140 0 0 {name=p_CTRL lab=CTRL}
C {devices/lab_pin.sym} 20.0 -30.0 0 0 {name=l_MTA_D lab=SA}
C {devices/lab_pin.sym} -20.0 0.0 0 0 {name=l_MTA_G lab=VBN}
C {devices/lab_pin.sym} 20.0 30.0 0 0 {name=l_MTA_S lab=VSS}
C {devices/lab_pin.sym} 20.0 0.0 0 0 {name=l_MTA_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MTA W=4 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
T {1 VBN unit, I_tail/8} 40 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20.0 130.0 0 0 {name=l_MTB_D lab=SB}
C {devices/lab_pin.sym} -20.0 160.0 0 0 {name=l_MTB_G lab=VBN}
C {devices/lab_pin.sym} 20.0 190.0 0 0 {name=l_MTB_S lab=VSS}
C {devices/lab_pin.sym} 20.0 160.0 0 0 {name=l_MTB_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MTB W=4 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
T {1 VBN unit, I_tail/8} 40 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20.0 290.0 0 0 {name=l_MSAO_D lab=DSUM}
C {devices/lab_pin.sym} -20.0 320.0 0 0 {name=l_MSAO_G lab=OUTP}
C {devices/lab_pin.sym} 20.0 350.0 0 0 {name=l_MSAO_S lab=SA}
C {devices/lab_pin.sym} 20.0 320.0 0 0 {name=l_MSAO_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MSAO W=2.4 L=1.5 nf=1 model=nfet_01v8 spiceprefix=X}
T {gm 34 uS, W 2.4 for the CMFB tail VDS margin at VCM_REF 0.9 V, ss and resistors low} 40 360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20.0 450.0 0 0 {name=l_MSAR_D lab=CTRL}
C {devices/lab_pin.sym} -20.0 480.0 0 0 {name=l_MSAR_G lab=VCM_REF}
C {devices/lab_pin.sym} 20.0 510.0 0 0 {name=l_MSAR_S lab=SA}
C {devices/lab_pin.sym} 20.0 480.0 0 0 {name=l_MSAR_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MSAR W=2.4 L=1.5 nf=1 model=nfet_01v8 spiceprefix=X}
T {gm 34 uS, W 2.4 for the CMFB tail VDS margin at VCM_REF 0.9 V, ss and resistors low} 40 520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20.0 610.0 0 0 {name=l_MSBO_D lab=DSUM}
C {devices/lab_pin.sym} -20.0 640.0 0 0 {name=l_MSBO_G lab=OUTN}
C {devices/lab_pin.sym} 20.0 670.0 0 0 {name=l_MSBO_S lab=SB}
C {devices/lab_pin.sym} 20.0 640.0 0 0 {name=l_MSBO_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MSBO W=2.4 L=1.5 nf=1 model=nfet_01v8 spiceprefix=X}
T {gm 34 uS, W 2.4 for the CMFB tail VDS margin at VCM_REF 0.9 V, ss and resistors low} 40 680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20.0 770.0 0 0 {name=l_MSBR_D lab=CTRL}
C {devices/lab_pin.sym} -20.0 800.0 0 0 {name=l_MSBR_G lab=VCM_REF}
C {devices/lab_pin.sym} 20.0 830.0 0 0 {name=l_MSBR_S lab=SB}
C {devices/lab_pin.sym} 20.0 800.0 0 0 {name=l_MSBR_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MSBR W=2.4 L=1.5 nf=1 model=nfet_01v8 spiceprefix=X}
T {gm 34 uS, W 2.4 for the CMFB tail VDS margin at VCM_REF 0.9 V, ss and resistors low} 40 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20.0 990.0 0 0 {name=l_MDIO_D lab=PD}
C {devices/lab_pin.sym} -20.0 960.0 0 0 {name=l_MDIO_G lab=CTRL}
C {devices/lab_pin.sym} 20.0 930.0 0 0 {name=l_MDIO_S lab=VDD}
C {devices/lab_pin.sym} 20.0 960.0 0 0 {name=l_MDIO_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 960 0 0 {name=MDIO W=16 L=1 nf=2 model=pfet_01v8_lvt spiceprefix=X}
T {a quarter of one load, same finger} 40 1000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20.0 1150.0 0 0 {name=l_MDCAS_D lab=CTRL}
C {devices/lab_pin.sym} -20.0 1120.0 0 0 {name=l_MDCAS_G lab=VB_CP}
C {devices/lab_pin.sym} 20.0 1090.0 0 0 {name=l_MDCAS_S lab=PD}
C {devices/lab_pin.sym} 20.0 1120.0 0 0 {name=l_MDCAS_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1120 0 0 {name=MDCAS W=24 L=1 nf=2 model=pfet_01v8_lvt spiceprefix=X}
T {load cascode density, so the diode sees the load VSD} 40 1160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420.0 30.0 0 0 {name=l_MDUM_D lab=PDUM}
C {devices/lab_pin.sym} 380.0 0.0 0 0 {name=l_MDUM_G lab=DSUM}
C {devices/lab_pin.sym} 420.0 -30.0 0 0 {name=l_MDUM_S lab=VDD}
C {devices/lab_pin.sym} 420.0 0.0 0 0 {name=l_MDUM_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MDUM W=16 L=1 nf=2 model=pfet_01v8_lvt spiceprefix=X}
T {matches MDIO} 440 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420.0 190.0 0 0 {name=l_MDUMCAS_D lab=DSUM}
C {devices/lab_pin.sym} 380.0 160.0 0 0 {name=l_MDUMCAS_G lab=VB_CP}
C {devices/lab_pin.sym} 420.0 130.0 0 0 {name=l_MDUMCAS_S lab=PDUM}
C {devices/lab_pin.sym} 420.0 160.0 0 0 {name=l_MDUMCAS_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 160 0 0 {name=MDUMCAS W=24 L=1 nf=2 model=pfet_01v8_lvt spiceprefix=X}
T {matches MDCAS} 440 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400.0 290.0 0 0 {name=l_CLP_c0 lab=CTRL}
C {devices/lab_pin.sym} 400.0 350.0 0 0 {name=l_CLP_c1 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 320 0 0 {name=CLP W=9 L=9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {168 fF, zero near the CTRL pole for 65 degrees at ff and cap low; bottom plate on the output} 440 360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400.0 450.0 0 0 {name=l_CLN_c0 lab=CTRL}
C {devices/lab_pin.sym} 400.0 510.0 0 0 {name=l_CLN_c1 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 480 0 0 {name=CLN W=9 L=9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {as CLP} 440 520 0 0 0.2 0.2 {}
