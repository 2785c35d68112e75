v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weaktel_bias: beta multiplier, start-up, trim DAC and ITEST sink} -320 -680 0 0 0.5 0.5 {}
T {Beta multiplier} 250 -600 0 0 0.3 0.3 {}
T {Start-up} 1250 -600 0 0 0.3 0.3 {}
T {Trim DAC} 2600 -600 0 0 0.3 0.3 {}
T {I(MVBN) = I(M1) (24 + code) / 8, DAC units 2/16 for matching} 2600 -560 0 0 0.2 0.2 {}
T {Current unit and test sink} 3120 -130 0 0 0.3 0.3 {}
T {Gate switches, one cell per trim bit} -200 280 0 0 0.3 0.3 {}
T {8 DAC units, as MP2} -260 -450 0 0 0.2 0.2 {}
T {same VSD on MP1 and MP2} -260 -350 0 0 0.2 0.2 {}
T {cascode bias, lvt for headroom at ss} -260 -230 0 0 0.2 0.2 {}
T {a quarter unit, 1.2 uA at the input pair's density
(gm/Id 22), so gm tracks ln(K)/R1} -260 -110 0 0 0.2 0.2 {}
T {8 DAC units,
DAC reference,
a quarter of code 1000} 600 -458 0 0 0.2 0.2 {}
T {same density as MDC} 600 -378 0 0 0.2 0.2 {}
T {keeps M2 drain off VDD} 600 -230 0 0 0.2 0.2 {}
T {K = 8, gm/Id 24} 600 -85 0 0 0.2 0.2 {}
T {61 kohm: tail 38 uA and ITEST 20.0 uA
at code 1000, tt. Every current scales
as 1/L; the cascode-bias resistors
keep their ratio to R1} 620 -10 0 0 0.2 0.2 {}
T {R1A, R1B: R1 in the two equal segments
that are drawn, each with its own end
resistance} 620 120 0 0 0.2 0.2 {}
T {VSD of MP and DAC units 0.28 to 0.44 V (ss to ff)} 900 -450 0 0 0.2 0.2 {}
T {M1 / 8, 0.15 uA} 900 -110 0 0 0.2 0.2 {}
T {L 100 in five, 0.06 to 0.17 uA} 1400 -450 0 0 0.2 0.2 {}
T {as MS1A} 1400 -360 0 0 0.2 0.2 {}
T {as MS1A} 1400 -270 0 0 0.2 0.2 {}
T {as MS1A} 1400 -180 0 0 0.2 0.2 {}
T {as MS1A} 1400 -90 0 0 0.2 0.2 {}
T {sinks 0.6 uA, over three
times the pull-up} 1400 10 0 0 0.2 0.2 {}
T {MS3: kick to VSS, which M1's VGS would
starve at ss; off at the few mV of SU} 1700 -170 0 0 0.2 0.2 {}
T {turns the cascodes on from zero} 2100 -260 0 0 0.2 0.2 {}
T {24 units always on} 2410 -370 0 0 0.2 0.2 {}
T {8 units} 2630 -370 0 0 0.2 0.2 {}
T {4 units} 2850 -370 0 0 0.2 0.2 {}
T {2 units} 3070 -370 0 0 0.2 0.2 {}
T {1 unit} 3290 -370 0 0 0.2 0.2 {}
T {shared cascode, supply rejection} 2940 -310 0 0 0.2 0.2 {}
T {MVBN1, MVBN2: two single 2/2 fingers,
as the tail, one unit} 2640 -100 0 0 0.2 0.2 {}
T {MTEST1 to MTEST8: eight single 2/2
fingers, four tail units. Single fingers
as in the tail, since the kit's ss and ff
models give a multi-finger device
another current} 3140 -300 0 0 0.2 0.2 {}
T {static inverter} 210 585 0 0 0.2 0.2 {}
T {gate switch, L 0.5
for leakage} 520 545 0 0 0.2 0.2 {}
T {off bit gate to VDD} 720 370 0 0 0.2 0.2 {}
T {static inverter} 1010 585 0 0 0.2 0.2 {}
T {gate switch, L 0.5
for leakage} 1320 545 0 0 0.2 0.2 {}
T {off bit gate to VDD} 1520 370 0 0 0.2 0.2 {}
T {static inverter} 1810 585 0 0 0.2 0.2 {}
T {gate switch, L 0.5
for leakage} 2120 545 0 0 0.2 0.2 {}
T {off bit gate to VDD} 2320 370 0 0 0.2 0.2 {}
T {static inverter} 2610 585 0 0 0.2 0.2 {}
T {gate switch, L 0.5
for leakage} 2920 545 0 0 0.2 0.2 {}
T {off bit gate to VDD} 3120 370 0 0 0.2 0.2 {}
N 200 -500 500 -500 {lab=VDD}
N 500 -500 800 -500 {lab=VDD}
N 800 -500 1300 -500 {lab=VDD}
N 200 -500 200 -470 {lab=VDD}
N 500 -500 500 -470 {lab=VDD}
N 800 -500 800 -470 {lab=VDD}
N 1300 -500 1300 -470 {lab=VDD}
N 200 100 500 100 {lab=VSS}
N 500 100 800 100 {lab=VSS}
N 800 100 1300 100 {lab=VSS}
N 200 -440 160 -440 {lab=VDD}
N 200 -410 200 -370 {lab=X1}
N 160 -340 120 -340 {lab=PCD}
N 200 -340 240 -340 {lab=VDD}
N 200 -310 200 -280 {lab=N1C}
N 200 -280 200 -250 {lab=N1C}
N 200 -280 270 -280 {lab=N1C}
N 270 -280 270 -220 {lab=N1C}
N 240 -220 270 -220 {lab=N1C}
N 270 -220 460 -220 {lab=N1C}
N 200 -220 160 -220 {lab=VSS}
N 200 -190 200 -160 {lab=VBQ}
N 200 -160 200 -130 {lab=VBQ}
N 200 -160 270 -160 {lab=VBQ}
N 270 -160 270 -100 {lab=VBQ}
N 240 -100 270 -100 {lab=VBQ}
N 270 -100 460 -100 {lab=VBQ}
N 200 -100 160 -100 {lab=VSS}
N 200 -70 200 100 {lab=VSS}
N 240 -440 350 -440 {lab=PG}
N 350 -440 460 -440 {lab=PG}
N 350 -440 350 -280 {lab=PG}
N 350 -280 500 -280 {lab=PG}
N 500 -440 540 -440 {lab=VDD}
N 500 -410 500 -370 {lab=X2}
N 500 -340 460 -340 {lab=VDD}
N 500 -310 500 -280 {lab=PG}
N 500 -280 500 -250 {lab=PG}
N 500 -220 540 -220 {lab=VSS}
N 500 -190 500 -130 {lab=D2}
N 500 -100 540 -100 {lab=VSS}
N 500 -70 500 -40 {lab=NR}
N 480 -10 440 -10 {lab=VSS}
N 480 50 440 50 {lab=VSS}
N 500 80 500 100 {lab=VSS}
N 540 -340 800 -340 {lab=PCD}
N 760 -440 740 -440 {lab=PCD}
N 740 -440 740 -380 {lab=PCD}
N 740 -380 800 -380 {lab=PCD}
N 800 -440 840 -440 {lab=VDD}
N 800 -410 800 -380 {lab=PCD}
N 800 -380 800 -340 {lab=PCD}
N 800 -340 800 -300 {lab=PCD}
N 800 -300 800 -130 {lab=PCD}
N 760 -100 720 -100 {lab=VBQ}
N 800 -100 840 -100 {lab=VSS}
N 800 -70 800 100 {lab=VSS}
N 1240 -470 1240 -440 {lab=VSS}
N 1240 -440 1240 -350 {lab=VSS}
N 1240 -350 1240 -260 {lab=VSS}
N 1240 -260 1240 -170 {lab=VSS}
N 1240 -170 1240 -80 {lab=VSS}
N 1260 -440 1240 -440 {lab=VSS}
N 1260 -350 1240 -350 {lab=VSS}
N 1260 -260 1240 -260 {lab=VSS}
N 1260 -170 1240 -170 {lab=VSS}
N 1260 -80 1240 -80 {lab=VSS}
N 1300 -440 1340 -440 {lab=VDD}
N 1300 -350 1340 -350 {lab=VDD}
N 1300 -260 1340 -260 {lab=VDD}
N 1300 -170 1340 -170 {lab=VDD}
N 1300 -80 1340 -80 {lab=VDD}
N 1300 -410 1300 -380 {lab=SA}
N 1300 -320 1300 -290 {lab=SB}
N 1300 -230 1300 -200 {lab=SC}
N 1300 -140 1300 -110 {lab=SD}
N 1300 -50 1300 -10 {lab=SU}
N 1260 20 1220 20 {lab=VBQ}
N 1300 20 1340 20 {lab=VSS}
N 1300 50 1300 100 {lab=VSS}
N 1840 -250 1960 -250 {lab=SU}
N 1800 -250 1760 -250 {lab=VSS}
N 2000 -250 2040 -250 {lab=VSS}
N 1800 -280 1800 -320 {lab=PG}
N 2000 -280 2000 -320 {lab=PCD}
N 1800 -220 1800 -200 {lab=VSS}
N 2000 -220 2000 -190 {lab=VBQ}
N 1900 -190 2000 -190 {lab=VBQ}
N 2400 -500 2620 -500 {lab=VDD}
N 2620 -500 2840 -500 {lab=VDD}
N 2840 -500 3060 -500 {lab=VDD}
N 3060 -500 3280 -500 {lab=VDD}
N 2400 -500 2400 -470 {lab=VDD}
N 2620 -500 2620 -470 {lab=VDD}
N 2840 -500 2840 -470 {lab=VDD}
N 3060 -500 3060 -470 {lab=VDD}
N 3280 -500 3280 -470 {lab=VDD}
N 2360 -440 2320 -440 {lab=PG}
N 2580 -440 2540 -440 {lab=GB3}
N 2800 -440 2760 -440 {lab=GB2}
N 3020 -440 2980 -440 {lab=GB1}
N 3240 -440 3200 -440 {lab=GB0}
N 2400 -440 2440 -440 {lab=VDD}
N 2620 -440 2660 -440 {lab=VDD}
N 2840 -440 2880 -440 {lab=VDD}
N 3060 -440 3100 -440 {lab=VDD}
N 3280 -440 3320 -440 {lab=VDD}
N 2400 -410 2400 -380 {lab=XD}
N 2620 -410 2620 -380 {lab=XD}
N 2840 -410 2840 -380 {lab=XD}
N 3060 -410 3060 -380 {lab=XD}
N 3280 -410 3280 -380 {lab=XD}
N 2400 -380 2620 -380 {lab=XD}
N 2620 -380 2840 -380 {lab=XD}
N 2840 -380 3060 -380 {lab=XD}
N 3060 -380 3280 -380 {lab=XD}
N 2840 -380 2840 -330 {lab=XD}
N 2800 -300 2760 -300 {lab=PCD}
N 2840 -300 2880 -300 {lab=VDD}
N 2840 -270 2840 -240 {lab=VBN}
N 2840 -240 2840 -210 {lab=VBN}
N 2840 -240 2940 -240 {lab=VBN}
N 2940 -240 2940 -180 {lab=VBN}
N 2880 -180 2940 -180 {lab=VBN}
N 2940 -180 3000 -180 {lab=VBN}
N 2840 -180 2800 -180 {lab=VSS}
N 3040 -180 3080 -180 {lab=VSS}
N 3040 -210 3040 -250 {lab=ITEST}
N 2840 -150 2840 -120 {lab=VSS}
N 3040 -150 3040 -120 {lab=VSS}
N 2840 -120 3040 -120 {lab=VSS}
N 740 620 1300 620 {lab=PG}
N 1540 620 2100 620 {lab=PG}
N 2340 620 2900 620 {lab=PG}
N 200 390 200 360 {lab=VDD}
N 200 420 240 420 {lab=VDD}
N 200 450 200 510 {lab=TB3}
N 200 540 240 540 {lab=VSS}
N 200 570 200 600 {lab=VSS}
N 160 420 140 420 {lab=TRIM3}
N 140 420 140 480 {lab=TRIM3}
N 140 480 140 540 {lab=TRIM3}
N 140 540 160 540 {lab=TRIM3}
N 140 480 100 480 {lab=TRIM3}
N 620 350 620 320 {lab=VDD}
N 620 380 660 380 {lab=VDD}
N 580 380 540 380 {lab=TRIM3}
N 620 410 620 440 {lab=GB3}
N 500 470 500 440 {lab=GB3}
N 740 470 740 440 {lab=GB3}
N 500 440 620 440 {lab=GB3}
N 620 440 740 440 {lab=GB3}
N 460 500 420 500 {lab=TRIM3}
N 500 500 540 500 {lab=VSS}
N 700 500 660 500 {lab=TB3}
N 740 500 780 500 {lab=VDD}
N 500 530 500 620 {lab=PG}
N 740 530 740 620 {lab=PG}
N 500 620 740 620 {lab=PG}
N 1000 390 1000 360 {lab=VDD}
N 1000 420 1040 420 {lab=VDD}
N 1000 450 1000 510 {lab=TB2}
N 1000 540 1040 540 {lab=VSS}
N 1000 570 1000 600 {lab=VSS}
N 960 420 940 420 {lab=TRIM2}
N 940 420 940 480 {lab=TRIM2}
N 940 480 940 540 {lab=TRIM2}
N 940 540 960 540 {lab=TRIM2}
N 940 480 900 480 {lab=TRIM2}
N 1420 350 1420 320 {lab=VDD}
N 1420 380 1460 380 {lab=VDD}
N 1380 380 1340 380 {lab=TRIM2}
N 1420 410 1420 440 {lab=GB2}
N 1300 470 1300 440 {lab=GB2}
N 1540 470 1540 440 {lab=GB2}
N 1300 440 1420 440 {lab=GB2}
N 1420 440 1540 440 {lab=GB2}
N 1260 500 1220 500 {lab=TRIM2}
N 1300 500 1340 500 {lab=VSS}
N 1500 500 1460 500 {lab=TB2}
N 1540 500 1580 500 {lab=VDD}
N 1300 530 1300 620 {lab=PG}
N 1540 530 1540 620 {lab=PG}
N 1300 620 1540 620 {lab=PG}
N 1800 390 1800 360 {lab=VDD}
N 1800 420 1840 420 {lab=VDD}
N 1800 450 1800 510 {lab=TB1}
N 1800 540 1840 540 {lab=VSS}
N 1800 570 1800 600 {lab=VSS}
N 1760 420 1740 420 {lab=TRIM1}
N 1740 420 1740 480 {lab=TRIM1}
N 1740 480 1740 540 {lab=TRIM1}
N 1740 540 1760 540 {lab=TRIM1}
N 1740 480 1700 480 {lab=TRIM1}
N 2220 350 2220 320 {lab=VDD}
N 2220 380 2260 380 {lab=VDD}
N 2180 380 2140 380 {lab=TRIM1}
N 2220 410 2220 440 {lab=GB1}
N 2100 470 2100 440 {lab=GB1}
N 2340 470 2340 440 {lab=GB1}
N 2100 440 2220 440 {lab=GB1}
N 2220 440 2340 440 {lab=GB1}
N 2060 500 2020 500 {lab=TRIM1}
N 2100 500 2140 500 {lab=VSS}
N 2300 500 2260 500 {lab=TB1}
N 2340 500 2380 500 {lab=VDD}
N 2100 530 2100 620 {lab=PG}
N 2340 530 2340 620 {lab=PG}
N 2100 620 2340 620 {lab=PG}
N 2600 390 2600 360 {lab=VDD}
N 2600 420 2640 420 {lab=VDD}
N 2600 450 2600 510 {lab=TB0}
N 2600 540 2640 540 {lab=VSS}
N 2600 570 2600 600 {lab=VSS}
N 2560 420 2540 420 {lab=TRIM0}
N 2540 420 2540 480 {lab=TRIM0}
N 2540 480 2540 540 {lab=TRIM0}
N 2540 540 2560 540 {lab=TRIM0}
N 2540 480 2500 480 {lab=TRIM0}
N 3020 350 3020 320 {lab=VDD}
N 3020 380 3060 380 {lab=VDD}
N 2980 380 2940 380 {lab=TRIM0}
N 3020 410 3020 440 {lab=GB0}
N 2900 470 2900 440 {lab=GB0}
N 3140 470 3140 440 {lab=GB0}
N 2900 440 3020 440 {lab=GB0}
N 3020 440 3140 440 {lab=GB0}
N 2860 500 2820 500 {lab=TRIM0}
N 2900 500 2940 500 {lab=VSS}
N 3100 500 3060 500 {lab=TB0}
N 3140 500 3180 500 {lab=VDD}
N 2900 530 2900 620 {lab=PG}
N 3140 530 3140 620 {lab=PG}
N 2900 620 3140 620 {lab=PG}
N 2660 10 2660 0 {lab=VBN}
N 2620 40 2600 40 {lab=VBN}
N 2660 40 2680 40 {lab=VSS}
N 2660 70 2660 80 {lab=VSS}
N 2880 10 2880 0 {lab=ITEST}
N 2840 40 2820 40 {lab=VBN}
N 2880 40 2900 40 {lab=VSS}
N 2880 70 2880 80 {lab=VSS}
N 3100 10 3100 0 {lab=ITEST}
N 3060 40 3040 40 {lab=VBN}
N 3100 40 3120 40 {lab=VSS}
N 3100 70 3100 80 {lab=VSS}
N 3320 10 3320 0 {lab=ITEST}
N 3280 40 3260 40 {lab=VBN}
N 3320 40 3340 40 {lab=VSS}
N 3320 70 3320 80 {lab=VSS}
N 3540 10 3540 0 {lab=ITEST}
N 3500 40 3480 40 {lab=VBN}
N 3540 40 3560 40 {lab=VSS}
N 3540 70 3540 80 {lab=VSS}
N 3760 10 3760 0 {lab=ITEST}
N 3720 40 3700 40 {lab=VBN}
N 3760 40 3780 40 {lab=VSS}
N 3760 70 3760 80 {lab=VSS}
N 3980 10 3980 0 {lab=ITEST}
N 3940 40 3920 40 {lab=VBN}
N 3980 40 4000 40 {lab=VSS}
N 3980 70 3980 80 {lab=VSS}
N 4200 10 4200 0 {lab=ITEST}
N 4160 40 4140 40 {lab=VBN}
N 4200 40 4220 40 {lab=VSS}
N 4200 70 4200 80 {lab=VSS}
C {devices/iopin.sym} -320 -460 0 1 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -320 -430 0 1 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -320 -380 0 0 {name=p_TRIM3 lab=TRIM3}
C {devices/ipin.sym} -320 -350 0 0 {name=p_TRIM2 lab=TRIM2}
C {devices/ipin.sym} -320 -320 0 0 {name=p_TRIM1 lab=TRIM1}
C {devices/ipin.sym} -320 -290 0 0 {name=p_TRIM0 lab=TRIM0}
C {devices/opin.sym} 3500 -240 0 0 {name=p_VBN lab=VBN}
C {devices/opin.sym} 3500 -210 0 0 {name=p_VBQ lab=VBQ}
C {devices/iopin.sym} 3500 -180 0 0 {name=p_ITEST lab=ITEST}
C {sky130_fd_pr/nfet_01v8.sym} 220 -100 0 1 {name=M1 W=10 L=2 nf=2 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 -100 0 0 {name=M2 W=80 L=2 nf=16 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 -10 0 0 {name=R1A L=60.25 model=res_high_po_0p69 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 50 0 0 {name=R1B L=60.25 model=res_high_po_0p69 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 -220 0 1 {name=MNC1 W=10 L=1 nf=2 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -220 0 0 {name=MNC2 W=10 L=1 nf=2 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -440 0 1 {name=MP1 W=16 L=16 nf=8 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -340 0 0 {name=MPC1 W=4 L=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -440 0 0 {name=MP2 W=16 L=16 nf=8 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -340 0 1 {name=MPC2 W=4 L=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -440 0 0 {name=MPB W=0.42 L=16 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 -100 0 0 {name=MNB W=1.25 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -440 0 0 {name=MS1A W=0.42 L=20 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -350 0 0 {name=MS1B W=0.42 L=20 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -260 0 0 {name=MS1C W=0.42 L=20 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -170 0 0 {name=MS1D W=0.42 L=20 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -80 0 0 {name=MS1E W=0.42 L=20 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 20 0 0 {name=MS2 W=4 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -250 0 1 {name=MS3 W=1 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -250 0 0 {name=MS4 W=1 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 -440 0 0 {name=MD24 W=48 L=16 nf=24 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -440 0 0 {name=MD8 W=16 L=16 nf=8 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2820 -440 0 0 {name=MD4 W=8 L=16 nf=4 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 -440 0 0 {name=MD2 W=4 L=16 nf=2 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3260 -440 0 0 {name=MD1 W=2 L=16 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2820 -300 0 0 {name=MDC W=16 L=1 nf=4 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 540 0 0 {name=MI3N W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 420 0 0 {name=MI3P W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 500 0 0 {name=MT3N W=0.42 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 500 2 1 {name=MT3P W=0.42 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 380 0 0 {name=MO3 W=0.42 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 540 0 0 {name=MI2N W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 980 420 0 0 {name=MI2P W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 500 0 0 {name=MT2N W=0.42 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1520 500 2 1 {name=MT2P W=0.42 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 380 0 0 {name=MO2 W=0.42 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 540 0 0 {name=MI1N W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1780 420 0 0 {name=MI1P W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2080 500 0 0 {name=MT1N W=0.42 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2320 500 2 1 {name=MT1P W=0.42 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2200 380 0 0 {name=MO1 W=0.42 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2580 540 0 0 {name=MI0N W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2580 420 0 0 {name=MI0P W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2880 500 0 0 {name=MT0N W=0.42 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3120 500 2 1 {name=MT0P W=0.42 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3000 380 0 0 {name=MO0 W=0.42 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2860 -180 0 1 {name=MVBN1 W=2 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3020 -180 0 0 {name=MTEST1 W=2 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 1000 -500 0 0 {name=l1 lab=VDD}
C {devices/lab_wire.sym} 1000 100 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 160 -440 0 0 {name=l3 lab=VDD}
C {devices/lab_wire.sym} 200 -390 0 0 {name=l4 lab=X1}
C {devices/lab_pin.sym} 120 -340 0 0 {name=l5 lab=PCD}
C {devices/lab_pin.sym} 240 -340 0 1 {name=l6 lab=VDD}
C {devices/lab_wire.sym} 250 -280 0 0 {name=l7 lab=N1C}
C {devices/lab_pin.sym} 160 -220 0 0 {name=l8 lab=VSS}
C {devices/lab_wire.sym} 250 -160 0 0 {name=l9 lab=VBQ}
C {devices/lab_pin.sym} 160 -100 0 0 {name=l11 lab=VSS}
C {devices/lab_wire.sym} 440 -280 0 0 {name=l12 lab=PG}
C {devices/lab_pin.sym} 540 -440 0 1 {name=l13 lab=VDD}
C {devices/lab_wire.sym} 500 -390 0 1 {name=l14 lab=X2}
C {devices/lab_pin.sym} 460 -340 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 540 -220 0 1 {name=l16 lab=VSS}
C {devices/lab_wire.sym} 500 -160 0 1 {name=l17 lab=D2}
C {devices/lab_pin.sym} 540 -100 0 1 {name=l18 lab=VSS}
C {devices/lab_wire.sym} 500 -55 0 1 {name=l19 lab=NR}
C {devices/lab_pin.sym} 440 -10 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 440 50 0 0 {name=l432 lab=VSS}
C {devices/lab_wire.sym} 680 -340 0 0 {name=l21 lab=PCD}
C {devices/lab_pin.sym} 840 -440 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l24 lab=VBQ}
C {devices/lab_pin.sym} 840 -100 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 1240 -470 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 1340 -440 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1340 -350 0 1 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 1340 -260 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1340 -170 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 1340 -80 0 1 {name=l31 lab=VDD}
C {devices/lab_wire.sym} 1300 -395 0 1 {name=l32 lab=SA}
C {devices/lab_wire.sym} 1300 -305 0 1 {name=l33 lab=SB}
C {devices/lab_wire.sym} 1300 -215 0 1 {name=l34 lab=SC}
C {devices/lab_wire.sym} 1300 -125 0 1 {name=l35 lab=SD}
C {devices/lab_wire.sym} 1300 -30 0 1 {name=l36 lab=SU}
C {devices/lab_pin.sym} 1220 20 0 0 {name=l37 lab=VBQ}
C {devices/lab_pin.sym} 1340 20 0 1 {name=l38 lab=VSS}
C {devices/lab_wire.sym} 1930 -250 0 0 {name=l39 lab=SU}
C {devices/lab_pin.sym} 1760 -250 0 0 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 2040 -250 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 1800 -320 0 0 {name=l42 lab=PG}
C {devices/lab_pin.sym} 2000 -320 0 1 {name=l43 lab=PCD}
C {devices/lab_wire.sym} 1930 -190 0 0 {name=l44 lab=VBQ}
C {devices/lab_pin.sym} 1800 -200 0 0 {name=l67 lab=VSS}
C {devices/lab_wire.sym} 2980 -500 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 2320 -440 0 0 {name=l46 lab=PG}
C {devices/lab_pin.sym} 2540 -440 0 0 {name=l47 lab=GB3}
C {devices/lab_pin.sym} 2760 -440 0 0 {name=l48 lab=GB2}
C {devices/lab_pin.sym} 2980 -440 0 0 {name=l49 lab=GB1}
C {devices/lab_pin.sym} 3200 -440 0 0 {name=l50 lab=GB0}
C {devices/lab_pin.sym} 2440 -440 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 2660 -440 0 1 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 2880 -440 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 3100 -440 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 3320 -440 0 1 {name=l55 lab=VDD}
C {devices/lab_wire.sym} 2760 -380 0 0 {name=l56 lab=XD}
C {devices/lab_pin.sym} 2760 -300 0 0 {name=l57 lab=PCD}
C {devices/lab_pin.sym} 2880 -300 0 1 {name=l58 lab=VDD}
C {devices/lab_wire.sym} 2920 -240 0 0 {name=l59 lab=VBN}
C {devices/lab_pin.sym} 2800 -180 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 3080 -180 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 3040 -250 0 1 {name=l63 lab=ITEST}
C {devices/lab_wire.sym} 2960 -120 0 0 {name=l64 lab=VSS}
C {devices/lab_wire.sym} 900 620 0 0 {name=l65 lab=PG}
C {devices/lab_pin.sym} 200 360 0 0 {name=l301 lab=VDD}
C {devices/lab_pin.sym} 240 420 0 1 {name=l302 lab=VDD}
C {devices/lab_wire.sym} 200 480 0 1 {name=l303 lab=TB3}
C {devices/lab_pin.sym} 240 540 0 1 {name=l304 lab=VSS}
C {devices/lab_pin.sym} 200 600 0 0 {name=l305 lab=VSS}
C {devices/lab_pin.sym} 100 480 0 0 {name=l306 lab=TRIM3}
C {devices/lab_pin.sym} 620 320 0 0 {name=l307 lab=VDD}
C {devices/lab_pin.sym} 660 380 0 1 {name=l308 lab=VDD}
C {devices/lab_pin.sym} 540 380 0 0 {name=l309 lab=TRIM3}
C {devices/lab_wire.sym} 710 440 0 0 {name=l310 lab=GB3}
C {devices/lab_pin.sym} 420 500 0 0 {name=l311 lab=TRIM3}
C {devices/lab_pin.sym} 540 500 0 1 {name=l312 lab=VSS}
C {devices/lab_pin.sym} 660 500 0 0 {name=l313 lab=TB3}
C {devices/lab_pin.sym} 780 500 0 1 {name=l314 lab=VDD}
C {devices/lab_pin.sym} 1000 360 0 0 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 1040 420 0 1 {name=l202 lab=VDD}
C {devices/lab_wire.sym} 1000 480 0 1 {name=l203 lab=TB2}
C {devices/lab_pin.sym} 1040 540 0 1 {name=l204 lab=VSS}
C {devices/lab_pin.sym} 1000 600 0 0 {name=l205 lab=VSS}
C {devices/lab_pin.sym} 900 480 0 0 {name=l206 lab=TRIM2}
C {devices/lab_pin.sym} 1420 320 0 0 {name=l207 lab=VDD}
C {devices/lab_pin.sym} 1460 380 0 1 {name=l208 lab=VDD}
C {devices/lab_pin.sym} 1340 380 0 0 {name=l209 lab=TRIM2}
C {devices/lab_wire.sym} 1510 440 0 0 {name=l210 lab=GB2}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l211 lab=TRIM2}
C {devices/lab_pin.sym} 1340 500 0 1 {name=l212 lab=VSS}
C {devices/lab_pin.sym} 1460 500 0 0 {name=l213 lab=TB2}
C {devices/lab_pin.sym} 1580 500 0 1 {name=l214 lab=VDD}
C {devices/lab_pin.sym} 1800 360 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1840 420 0 1 {name=l102 lab=VDD}
C {devices/lab_wire.sym} 1800 480 0 1 {name=l103 lab=TB1}
C {devices/lab_pin.sym} 1840 540 0 1 {name=l104 lab=VSS}
C {devices/lab_pin.sym} 1800 600 0 0 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 1700 480 0 0 {name=l106 lab=TRIM1}
C {devices/lab_pin.sym} 2220 320 0 0 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 2260 380 0 1 {name=l108 lab=VDD}
C {devices/lab_pin.sym} 2140 380 0 0 {name=l109 lab=TRIM1}
C {devices/lab_wire.sym} 2310 440 0 0 {name=l110 lab=GB1}
C {devices/lab_pin.sym} 2020 500 0 0 {name=l111 lab=TRIM1}
C {devices/lab_pin.sym} 2140 500 0 1 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 2260 500 0 0 {name=l113 lab=TB1}
C {devices/lab_pin.sym} 2380 500 0 1 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 2600 360 0 0 {name=l001 lab=VDD}
C {devices/lab_pin.sym} 2640 420 0 1 {name=l002 lab=VDD}
C {devices/lab_wire.sym} 2600 480 0 1 {name=l003 lab=TB0}
C {devices/lab_pin.sym} 2640 540 0 1 {name=l004 lab=VSS}
C {devices/lab_pin.sym} 2600 600 0 0 {name=l005 lab=VSS}
C {devices/lab_pin.sym} 2500 480 0 0 {name=l006 lab=TRIM0}
C {devices/lab_pin.sym} 3020 320 0 0 {name=l007 lab=VDD}
C {devices/lab_pin.sym} 3060 380 0 1 {name=l008 lab=VDD}
C {devices/lab_pin.sym} 2940 380 0 0 {name=l009 lab=TRIM0}
C {devices/lab_wire.sym} 3110 440 0 0 {name=l010 lab=GB0}
C {devices/lab_pin.sym} 2820 500 0 0 {name=l011 lab=TRIM0}
C {devices/lab_pin.sym} 2940 500 0 1 {name=l012 lab=VSS}
C {devices/lab_pin.sym} 3060 500 0 0 {name=l013 lab=TB0}
C {devices/lab_pin.sym} 3180 500 0 1 {name=l014 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2640 40 0 0 {name=MVBN2 W=2 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 0 0 0 {name=l400 lab=VBN}
C {devices/lab_pin.sym} 2600 40 0 0 {name=l401 lab=VBN}
C {devices/lab_pin.sym} 2680 40 0 1 {name=l402 lab=VSS}
C {devices/lab_pin.sym} 2660 80 0 0 {name=l403 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2860 40 0 0 {name=MTEST2 W=2 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l404 lab=ITEST}
C {devices/lab_pin.sym} 2820 40 0 0 {name=l405 lab=VBN}
C {devices/lab_pin.sym} 2900 40 0 1 {name=l406 lab=VSS}
C {devices/lab_pin.sym} 2880 80 0 0 {name=l407 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3080 40 0 0 {name=MTEST3 W=2 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3100 0 0 0 {name=l408 lab=ITEST}
C {devices/lab_pin.sym} 3040 40 0 0 {name=l409 lab=VBN}
C {devices/lab_pin.sym} 3120 40 0 1 {name=l410 lab=VSS}
C {devices/lab_pin.sym} 3100 80 0 0 {name=l411 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3300 40 0 0 {name=MTEST4 W=2 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 0 0 0 {name=l412 lab=ITEST}
C {devices/lab_pin.sym} 3260 40 0 0 {name=l413 lab=VBN}
C {devices/lab_pin.sym} 3340 40 0 1 {name=l414 lab=VSS}
C {devices/lab_pin.sym} 3320 80 0 0 {name=l415 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3520 40 0 0 {name=MTEST5 W=2 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3540 0 0 0 {name=l416 lab=ITEST}
C {devices/lab_pin.sym} 3480 40 0 0 {name=l417 lab=VBN}
C {devices/lab_pin.sym} 3560 40 0 1 {name=l418 lab=VSS}
C {devices/lab_pin.sym} 3540 80 0 0 {name=l419 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3740 40 0 0 {name=MTEST6 W=2 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3760 0 0 0 {name=l420 lab=ITEST}
C {devices/lab_pin.sym} 3700 40 0 0 {name=l421 lab=VBN}
C {devices/lab_pin.sym} 3780 40 0 1 {name=l422 lab=VSS}
C {devices/lab_pin.sym} 3760 80 0 0 {name=l423 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3960 40 0 0 {name=MTEST7 W=2 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l424 lab=ITEST}
C {devices/lab_pin.sym} 3920 40 0 0 {name=l425 lab=VBN}
C {devices/lab_pin.sym} 4000 40 0 1 {name=l426 lab=VSS}
C {devices/lab_pin.sym} 3980 80 0 0 {name=l427 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4180 40 0 0 {name=MTEST8 W=2 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4200 0 0 0 {name=l428 lab=ITEST}
C {devices/lab_pin.sym} 4140 40 0 0 {name=l429 lab=VBN}
C {devices/lab_pin.sym} 4220 40 0 1 {name=l430 lab=VSS}
C {devices/lab_pin.sym} 4200 80 0 0 {name=l431 lab=VSS}
