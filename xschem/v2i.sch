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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
T {5/1 diode for 50 uA, shared gate line} 70 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=ibias}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=en_b}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=vss}
T {grounds the gate line when off} 70 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l17 lab=en_b}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=en}
C {lab_pin.sym} 20 370 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=vdd}
T {enable inverter} 70 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l21 lab=en_b}
C {lab_pin.sym} -20 600 0 0 {name=l22 lab=en}
C {lab_pin.sym} 20 630 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=M5 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l25 lab=pb}
C {lab_pin.sym} 680 200 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 720 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 720 200 0 1 {name=l28 lab=vss}
T {same 5/1 as the diode: 50 uA} 770 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M6 l=1u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l29 lab=pb}
C {lab_pin.sym} 680 0 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 720 -30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 720 0 0 1 {name=l32 lab=vdd}
T {wide, so pb sits near the diode voltage at 1.08 V} 770 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 430 0 1 {name=l33 lab=pb}
C {lab_pin.sym} 680 400 0 0 {name=l34 lab=en}
C {lab_pin.sym} 720 370 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 720 400 0 1 {name=l36 lab=vdd}
T {off: pmos gates to vdd} 770 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=M8 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 630 0 1 {name=l37 lab=top}
C {lab_pin.sym} 680 600 0 0 {name=l38 lab=pb}
C {lab_pin.sym} 720 570 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 720 600 0 1 {name=l40 lab=vdd}
T {4 of 10 fingers: 20 uA} 770 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M9 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l41 lab=top}
C {lab_pin.sym} 1380 0 0 0 {name=l42 lab=vref}
C {lab_pin.sym} 1420 30 0 1 {name=l43 lab=rt}
C {lab_pin.sym} 1420 0 0 1 {name=l44 lab=vss}
T {replica of M21 at its current density} 1470 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=M10 l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l45 lab=rt}
C {lab_pin.sym} 1380 200 0 0 {name=l46 lab=wb}
C {lab_pin.sym} 1420 230 0 1 {name=l47 lab=ns}
C {lab_pin.sym} 1420 200 0 1 {name=l48 lab=vss}
T {8 units of 10/1, 2.5 uA each, weak inversion; L of 1 um, so the sink gate line charges within the start-up time} 1470 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=M11 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1380 400 0 0 {name=l50 lab=top}
C {lab_pin.sym} 1420 430 0 1 {name=l51 lab=wb}
C {lab_pin.sym} 1420 400 0 1 {name=l52 lab=vss}
T {long follower: lifts top so M9 stays saturated at ff 85 C} 1470 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=M12 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l53 lab=wb}
C {lab_pin.sym} 1380 600 0 0 {name=l54 lab=ibias}
C {lab_pin.sym} 1420 630 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1420 600 0 1 {name=l56 lab=vss}
T {about 40 uA follower bias: slews the sink gate line quickly} 1470 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l57 lab=wb}
C {lab_pin.sym} 1380 800 0 0 {name=l58 lab=en_b}
C {lab_pin.sym} 1420 830 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1420 800 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=M14 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l61 lab=ns}
C {lab_pin.sym} 1380 1000 0 0 {name=l62 lab=en}
C {lab_pin.sym} 1420 1030 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1420 1000 0 1 {name=l64 lab=vss}
T {cuts sink leakage when off, 4 mV drop shared by every unit} 1470 980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M15 l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l65 lab=in_a}
C {lab_pin.sym} 2080 0 0 0 {name=l66 lab=vref}
C {lab_pin.sym} 2120 30 0 1 {name=l67 lab=fa}
C {lab_pin.sym} 2120 0 0 1 {name=l68 lab=vss}
T {floor cascode, same density as M21} 2170 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=M16 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l69 lab=fa}
C {lab_pin.sym} 2080 200 0 0 {name=l70 lab=wb}
C {lab_pin.sym} 2120 230 0 1 {name=l71 lab=ns}
C {lab_pin.sym} 2120 200 0 1 {name=l72 lab=vss}
T {4 units: 10 uA} 2170 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=M17 l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l73 lab=in_b}
C {lab_pin.sym} 2080 400 0 0 {name=l74 lab=vref}
C {lab_pin.sym} 2120 430 0 1 {name=l75 lab=fb}
C {lab_pin.sym} 2120 400 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=M18 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l77 lab=fb}
C {lab_pin.sym} 2080 600 0 0 {name=l78 lab=wb}
C {lab_pin.sym} 2120 630 0 1 {name=l79 lab=ns}
C {lab_pin.sym} 2120 600 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=M19 l=1u w=720u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l81 lab=tail}
C {lab_pin.sym} 2780 600 0 0 {name=l82 lab=wb}
C {lab_pin.sym} 2820 630 0 1 {name=l83 lab=ns}
C {lab_pin.sym} 2820 600 0 1 {name=l84 lab=vss}
T {72 units: 180 uA, gm/Id near 30 so Vdsat under 80 mV at ss -40 C} 2870 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=M20 l=0.5u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l85 lab=in_a}
C {lab_pin.sym} 2780 0 0 0 {name=l86 lab=vtune}
C {lab_pin.sym} 2820 30 0 1 {name=l87 lab=sa}
C {lab_pin.sym} 2820 0 0 1 {name=l88 lab=vss}
T {matched to M21; with R1 and R2 the split is near linear over +-0.25 V and flattens at the ends} 2870 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2800 250 0 0 {name=R1 w=1e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 220 0 1 {name=l89 lab=sa}
C {lab_pin.sym} 2800 280 0 1 {name=l90 lab=tail}
T {about 0.8 kOhm a side: full steering at about 0.25 V} 2870 230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=M21 l=0.5u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l91 lab=in_b}
C {lab_pin.sym} 3480 0 0 0 {name=l92 lab=vref}
C {lab_pin.sym} 3520 30 0 1 {name=l93 lab=sb}
C {lab_pin.sym} 3520 0 0 1 {name=l94 lab=vss}
T {wide, so the tail stays above 0.1 V at vtune 0.4 V} 3570 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3500 250 0 0 {name=R2 w=1e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 220 0 1 {name=l95 lab=sb}
C {lab_pin.sym} 3500 280 0 1 {name=l96 lab=tail}
T {Typed out by xschem/gen/v2i.py: edit the script, not this file} -400 -280 0 0 0.25 0.25 {}
