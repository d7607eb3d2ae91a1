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
C {iopin.sym} -400 -20 0 0 {name=p10 lab=fa}
C {iopin.sym} -400 0 0 0 {name=p11 lab=fb}
C {iopin.sym} -400 20 0 0 {name=p12 lab=tail}
T {BIAS INPUT AND ENABLE} 0 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l13 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l16 lab=vss}
T {5/1 diode for 50 uA} 70 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=ibias}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=en_b}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
T {grounds the gate line when off} 70 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l21 lab=en_b}
C {lab_pin.sym} -20 400 0 0 {name=l22 lab=en}
C {lab_pin.sym} 20 370 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l24 lab=vdd}
T {enable inverter, drives the two 1.4 pF kicks} 70 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l25 lab=en_b}
C {lab_pin.sym} -20 600 0 0 {name=l26 lab=en}
C {lab_pin.sym} 20 630 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l29 lab=en_buf}
C {lab_pin.sym} -20 800 0 0 {name=l30 lab=en_b}
C {lab_pin.sym} 20 770 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l33 lab=en_buf}
C {lab_pin.sym} -20 1000 0 0 {name=l34 lab=en_b}
C {lab_pin.sym} 20 1030 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l36 lab=vss}
T {REPLICA CURRENT} 700 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=M5 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l37 lab=pb}
C {lab_pin.sym} 680 200 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 720 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 720 200 0 1 {name=l40 lab=vss}
T {same 5/1 as the diode: 50 uA} 770 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M6 l=0.5u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l41 lab=pb}
C {lab_pin.sym} 680 0 0 0 {name=l42 lab=pb}
C {lab_pin.sym} 720 -30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 720 0 0 1 {name=l44 lab=vdd}
T {L = 0.5 um: small gate line, pb settles in a few ns} 770 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 430 0 1 {name=l45 lab=pb}
C {lab_pin.sym} 680 400 0 0 {name=l46 lab=en}
C {lab_pin.sym} 720 370 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 720 400 0 1 {name=l48 lab=vdd}
T {off: pmos gates to vdd} 770 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=M8 l=0.5u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 630 0 1 {name=l49 lab=wb}
C {lab_pin.sym} 680 600 0 0 {name=l50 lab=pb}
C {lab_pin.sym} 720 570 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 720 600 0 1 {name=l52 lab=vdd}
T {80 uA into the replica diode in v2i_sink} 770 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l53 lab=wb}
C {lab_pin.sym} 680 800 0 0 {name=l54 lab=en_b}
C {lab_pin.sym} 720 830 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 720 800 0 1 {name=l56 lab=vss}
T {sink gates to ground when off} 770 780 0 0 0.25 0.25 {}
T {START-UP KICKS} 1400 -120 0 0 0.25 0.25 {}
T {At enable en_b falls and pulls the tail mirror's gate lines down by about 0.4 V, short of their final drop at every corner, and en_buf lifts wb by about 0.1 V. Both only shorten the start-up; the diode and the mirror diodes set the final levels.} 1400 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1400 100 0 0 {name=CKA w=30e-6 l=30e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1400 70 0 1 {name=l57 lab=en_b}
C {lab_pin.sym} 1400 130 0 1 {name=l58 lab=in_a}
T {1.4 pF on about 2.5 pF of mirror gates} 1470 80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1400 300 0 0 {name=CKB w=30e-6 l=30e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1400 270 0 1 {name=l59 lab=en_b}
C {lab_pin.sym} 1400 330 0 1 {name=l60 lab=in_b}
C {sg13g2_pr/cap_cmim.sym} 1400 500 0 0 {name=CKW w=14e-6 l=14e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1400 470 0 1 {name=l61 lab=en_buf}
C {lab_pin.sym} 1400 530 0 1 {name=l62 lab=wb}
T {0.3 pF on about 2 pF of sink gates} 1470 480 0 0 0.25 0.25 {}
T {FLOORS, 10 UA EACH} 2100 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M15 l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l63 lab=in_a}
C {lab_pin.sym} 2080 0 0 0 {name=l64 lab=vref}
C {lab_pin.sym} 2120 30 0 1 {name=l65 lab=fa}
C {lab_pin.sym} 2120 0 0 1 {name=l66 lab=vss}
T {cascode, same density as M21} 2170 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=M17 l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l67 lab=in_b}
C {lab_pin.sym} 2080 200 0 0 {name=l68 lab=vref}
C {lab_pin.sym} 2120 230 0 1 {name=l69 lab=fb}
C {lab_pin.sym} 2120 200 0 1 {name=l70 lab=vss}
T {STEERING PAIR} 2800 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=M20 l=0.5u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l71 lab=in_a}
C {lab_pin.sym} 2780 0 0 0 {name=l72 lab=vtune}
C {lab_pin.sym} 2820 30 0 1 {name=l73 lab=sa}
C {lab_pin.sym} 2820 0 0 1 {name=l74 lab=vss}
T {matched to M21; with R1 and R2 the split is near linear over +-0.25 V and flattens at the ends} 2870 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2800 250 0 0 {name=R1 w=1e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 220 0 1 {name=l75 lab=sa}
C {lab_pin.sym} 2800 280 0 1 {name=l76 lab=tail}
T {about 0.8 kOhm a side: full steering at about 0.25 V} 2870 230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=M21 l=0.5u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l77 lab=in_b}
C {lab_pin.sym} 3480 0 0 0 {name=l78 lab=vref}
C {lab_pin.sym} 3520 30 0 1 {name=l79 lab=sb}
C {lab_pin.sym} 3520 0 0 1 {name=l80 lab=vss}
T {wide, so the tail stays above 0.1 V at vtune 0.4 V} 3570 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3500 250 0 0 {name=R2 w=1e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 220 0 1 {name=l81 lab=sb}
C {lab_pin.sym} 3500 280 0 1 {name=l82 lab=tail}
