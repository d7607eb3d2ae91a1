v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vtune}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vref}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=in_a}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=in_b}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=en}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=vss}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=wb}
C {iopin.sym} -400 -20 0 0 {name=p10 lab=rt}
C {iopin.sym} -400 0 0 0 {name=p11 lab=fa}
C {iopin.sym} -400 20 0 0 {name=p12 lab=fb}
C {iopin.sym} -400 40 0 0 {name=p13 lab=tail}
T {BIAS INPUT AND ENABLE} 0 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=4.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l14 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l15 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l17 lab=vss}
T {4.1/1 diode for 50 uA: every 5/1 unit on the gate line runs 61 uA} 70 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l18 lab=ibias}
C {lab_pin.sym} -20 200 0 0 {name=l19 lab=en_b}
C {lab_pin.sym} 20 230 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l21 lab=vss}
T {grounds the gate line when off} 70 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l22 lab=en_b}
C {lab_pin.sym} -20 400 0 0 {name=l23 lab=en}
C {lab_pin.sym} 20 370 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l25 lab=vdd}
T {enable inverter, drives the two 1.4 pF kicks} 70 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l26 lab=en_b}
C {lab_pin.sym} -20 600 0 0 {name=l27 lab=en}
C {lab_pin.sym} 20 630 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l29 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l30 lab=en_buf}
C {lab_pin.sym} -20 800 0 0 {name=l31 lab=en_b}
C {lab_pin.sym} 20 770 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l33 lab=vdd}
T {enable buffer for the kick on top} 70 780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l34 lab=en_buf}
C {lab_pin.sym} -20 1000 0 0 {name=l35 lab=en_b}
C {lab_pin.sym} 20 1030 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l37 lab=vss}
T {REPLICA LOOP} 700 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M5 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l38 lab=pb}
C {lab_pin.sym} 680 0 0 0 {name=l39 lab=ibias}
C {lab_pin.sym} 720 30 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l41 lab=vss}
T {5/1 unit: 61 uA} 770 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=M6 l=1u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 230 0 1 {name=l42 lab=pb}
C {lab_pin.sym} 680 200 0 0 {name=l43 lab=pb}
C {lab_pin.sym} 720 170 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 720 200 0 1 {name=l45 lab=vdd}
T {small gate line: pb settles in a few ns} 770 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 430 0 1 {name=l46 lab=pb}
C {lab_pin.sym} 680 400 0 0 {name=l47 lab=en}
C {lab_pin.sym} 720 370 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 720 400 0 1 {name=l49 lab=vdd}
T {off: pmos gates to vdd} 770 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=M8 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 630 0 1 {name=l50 lab=top}
C {lab_pin.sym} 680 600 0 0 {name=l51 lab=pb}
C {lab_pin.sym} 720 570 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 720 600 0 1 {name=l53 lab=vdd}
T {24 uA into the replica} 770 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=M9 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l54 lab=top}
C {lab_pin.sym} 680 800 0 0 {name=l55 lab=vref}
C {lab_pin.sym} 720 830 0 1 {name=l56 lab=rt}
C {lab_pin.sym} 720 800 0 1 {name=l57 lab=vss}
T {replica of M21 at its current density: holds the replica's drain (rt) at the pair's source voltage} 770 780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1000 0 0 {name=M11 l=0.5u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 970 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 680 1000 0 0 {name=l59 lab=top}
C {lab_pin.sym} 720 1030 0 1 {name=l60 lab=wb}
C {lab_pin.sym} 720 1000 0 1 {name=l61 lab=vss}
T {strong follower: puts the wb pole near 400 MHz, above the crossover} 770 980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 0 0 {name=M12 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=l62 lab=wb}
C {lab_pin.sym} 680 1200 0 0 {name=l63 lab=ibias}
C {lab_pin.sym} 720 1230 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 720 1200 0 1 {name=l65 lab=vss}
T {244 uA follower bias} 770 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1400 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1370 0 1 {name=l66 lab=wb}
C {lab_pin.sym} 680 1400 0 0 {name=l67 lab=en_b}
C {lab_pin.sym} 720 1430 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 720 1400 0 1 {name=l69 lab=vss}
T {sink gates to ground when off} 770 1380 0 0 0.25 0.25 {}
T {COMPENSATION AND START-UP KICKS} 1400 -120 0 0 0.25 0.25 {}
T {top is the dominant pole, so its capacitance sets the crossover near 100 MHz and the slew at start-up. Part of it returns to en_buf, which lifts top by about 0.4 V at enable, short of its final level at every corner. At enable en_b also pulls the tail mirror's gate lines down by about 0.4 V, short of their final drop. The loop and the mirror diodes set the final levels.} 1400 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1400 100 0 0 {name=CT w=12e-6 l=12e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1400 70 0 1 {name=l70 lab=top}
C {lab_pin.sym} 1400 130 0 1 {name=l71 lab=vss}
T {0.22 pF} 1470 80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1400 300 0 0 {name=CTK w=10e-6 l=10e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1400 270 0 1 {name=l72 lab=en_buf}
C {lab_pin.sym} 1400 330 0 1 {name=l73 lab=top}
T {0.15 pF} 1470 280 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1400 500 0 0 {name=CKA w=30e-6 l=30e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1400 470 0 1 {name=l74 lab=en_b}
C {lab_pin.sym} 1400 530 0 1 {name=l75 lab=in_a}
T {1.4 pF on about 2.5 pF of mirror gates} 1470 480 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1400 700 0 0 {name=CKB w=30e-6 l=30e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1400 670 0 1 {name=l76 lab=en_b}
C {lab_pin.sym} 1400 730 0 1 {name=l77 lab=in_b}
T {FLOORS: 76 UA ON THE DIRECT SIDE, 12 UA ON THE FEEDBACK SIDE} 2100 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M15 l=0.5u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l78 lab=in_a}
C {lab_pin.sym} 2080 0 0 0 {name=l79 lab=vref}
C {lab_pin.sym} 2120 30 0 1 {name=l80 lab=fa}
C {lab_pin.sym} 2120 0 0 1 {name=l81 lab=vss}
T {cascode, same density as M21. The direct floor carries the start-up gain at the low end of control, where the slow feedback pair holds most of the current} 2170 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=M17 l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l82 lab=in_b}
C {lab_pin.sym} 2080 200 0 0 {name=l83 lab=vref}
C {lab_pin.sym} 2120 230 0 1 {name=l84 lab=fb}
C {lab_pin.sym} 2120 200 0 1 {name=l85 lab=vss}
T {STEERING PAIR} 2800 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=M20 l=0.5u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l86 lab=in_a}
C {lab_pin.sym} 2780 0 0 0 {name=l87 lab=vtune}
C {lab_pin.sym} 2820 30 0 1 {name=l88 lab=sa}
C {lab_pin.sym} 2820 0 0 1 {name=l89 lab=vss}
T {matched to M21} 2870 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2800 250 0 0 {name=R1 w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 220 0 1 {name=l90 lab=sa}
C {lab_pin.sym} 2800 280 0 1 {name=l91 lab=tail}
T {R1 three times R2: balance sits above vref, where the split steers fastest, because the frequency moves slowest against the split once the direct pair carries most of the tail. R1 sets how much of the tail the control range moves: at 8 um the fine range fell under 4% with wcs resistors at 1.32 V, and at 5.5 um the Kvco ratio reached 2.44 at ss, 1.08 V, 85 C} 2870 230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=M21 l=0.5u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l92 lab=in_b}
C {lab_pin.sym} 3480 0 0 0 {name=l93 lab=vref}
C {lab_pin.sym} 3520 30 0 1 {name=l94 lab=sb}
C {lab_pin.sym} 3520 0 0 1 {name=l95 lab=vss}
T {wide, so the tail stays above 0.1 V at vtune 0.4 V} 3570 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3500 250 0 0 {name=R2 w=1e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 220 0 1 {name=l96 lab=sb}
C {lab_pin.sym} 3500 280 0 1 {name=l97 lab=tail}
