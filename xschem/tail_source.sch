v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=in_a}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=in_b}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=tail_feedback}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=tail_direct}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=trim0}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=trim1}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=trim2}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=en}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=sa_1}
C {lab_pin.sym} -20 0 0 0 {name=l12 lab=in_a}
C {lab_pin.sym} 20 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l14 lab=vdd}
T {unit 64/0.2: Vsg 0.56 V at 100 uA at ss -40 C, gate area kept small for the 10 uA step} 70 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M2 l=0.2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=in_a}
C {lab_pin.sym} -20 200 0 0 {name=l16 lab=vc}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=sa_1}
C {lab_pin.sym} 20 200 0 1 {name=l18 lab=vdd}
T {cascode, same unit: both source nodes match} 70 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M3 l=0.2u w=1024u ng=256 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l19 lab=sa_16}
C {lab_pin.sym} -20 400 0 0 {name=l20 lab=in_a}
C {lab_pin.sym} 20 370 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l22 lab=vdd}
T {16 fixed units} 70 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M4 l=0.2u w=1024u ng=256 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l23 lab=tail_feedback}
C {lab_pin.sym} -20 600 0 0 {name=l24 lab=vc}
C {lab_pin.sym} 20 570 0 1 {name=l25 lab=sa_16}
C {lab_pin.sym} 20 600 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M5 l=0.2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l27 lab=sa_t0}
C {lab_pin.sym} -20 800 0 0 {name=l28 lab=in_a}
C {lab_pin.sym} 20 770 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l30 lab=vdd}
T {trim0 unit} 70 780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M6 l=0.2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l31 lab=tail_feedback}
C {lab_pin.sym} -20 1000 0 0 {name=l32 lab=vc1}
C {lab_pin.sym} 20 970 0 1 {name=l33 lab=sa_t0}
C {lab_pin.sym} 20 1000 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M7 l=0.2u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l35 lab=sa_t1}
C {lab_pin.sym} -20 1200 0 0 {name=l36 lab=in_a}
C {lab_pin.sym} 20 1170 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l38 lab=vdd}
T {trim1, 2 units} 70 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=M8 l=0.2u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l39 lab=tail_feedback}
C {lab_pin.sym} -20 1400 0 0 {name=l40 lab=vc2}
C {lab_pin.sym} 20 1370 0 1 {name=l41 lab=sa_t1}
C {lab_pin.sym} 20 1400 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M9 l=0.2u w=256u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l43 lab=sa_t2}
C {lab_pin.sym} -20 1600 0 0 {name=l44 lab=in_a}
C {lab_pin.sym} 20 1570 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l46 lab=vdd}
T {trim2, 4 units} 70 1580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M10 l=0.2u w=256u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l47 lab=tail_feedback}
C {lab_pin.sym} -20 1800 0 0 {name=l48 lab=vc4}
C {lab_pin.sym} 20 1770 0 1 {name=l49 lab=sa_t2}
C {lab_pin.sym} 20 1800 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M11 l=0.2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l51 lab=sb_1}
C {lab_pin.sym} 980 0 0 0 {name=l52 lab=in_b}
C {lab_pin.sym} 1020 -30 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=M12 l=0.2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l55 lab=in_b}
C {lab_pin.sym} 980 200 0 0 {name=l56 lab=vc}
C {lab_pin.sym} 1020 170 0 1 {name=l57 lab=sb_1}
C {lab_pin.sym} 1020 200 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=M13 l=0.2u w=1024u ng=256 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 430 0 1 {name=l59 lab=sb_16}
C {lab_pin.sym} 980 400 0 0 {name=l60 lab=in_b}
C {lab_pin.sym} 1020 370 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1020 400 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=M14 l=0.2u w=1024u ng=256 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l63 lab=tail_direct}
C {lab_pin.sym} 980 600 0 0 {name=l64 lab=vc}
C {lab_pin.sym} 1020 570 0 1 {name=l65 lab=sb_16}
C {lab_pin.sym} 1020 600 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=M15 l=0.2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 830 0 1 {name=l67 lab=sb_t0}
C {lab_pin.sym} 980 800 0 0 {name=l68 lab=in_b}
C {lab_pin.sym} 1020 770 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1020 800 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=M16 l=0.2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1030 0 1 {name=l71 lab=tail_direct}
C {lab_pin.sym} 980 1000 0 0 {name=l72 lab=vc1}
C {lab_pin.sym} 1020 970 0 1 {name=l73 lab=sb_t0}
C {lab_pin.sym} 1020 1000 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=M17 l=0.2u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 1 {name=l75 lab=sb_t1}
C {lab_pin.sym} 980 1200 0 0 {name=l76 lab=in_b}
C {lab_pin.sym} 1020 1170 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1020 1200 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=M18 l=0.2u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1430 0 1 {name=l79 lab=tail_direct}
C {lab_pin.sym} 980 1400 0 0 {name=l80 lab=vc2}
C {lab_pin.sym} 1020 1370 0 1 {name=l81 lab=sb_t1}
C {lab_pin.sym} 1020 1400 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1600 0 0 {name=M19 l=0.2u w=256u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1630 0 1 {name=l83 lab=sb_t2}
C {lab_pin.sym} 980 1600 0 0 {name=l84 lab=in_b}
C {lab_pin.sym} 1020 1570 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1020 1600 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1800 0 0 {name=M20 l=0.2u w=256u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1830 0 1 {name=l87 lab=tail_direct}
C {lab_pin.sym} 980 1800 0 0 {name=l88 lab=vc4}
C {lab_pin.sym} 1020 1770 0 1 {name=l89 lab=sb_t2}
C {lab_pin.sym} 1020 1800 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l91 lab=in_a}
C {lab_pin.sym} 1980 0 0 0 {name=l92 lab=en}
C {lab_pin.sym} 2020 -30 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l94 lab=vdd}
T {mirror gates to vdd when off} 2070 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l95 lab=in_b}
C {lab_pin.sym} 1980 200 0 0 {name=l96 lab=en}
C {lab_pin.sym} 2020 170 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 2020 200 0 1 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=M23 l=1u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 430 0 1 {name=l99 lab=vc}
C {lab_pin.sym} 1980 400 0 0 {name=l100 lab=vc}
C {lab_pin.sym} 2020 370 0 1 {name=l101 lab=vx}
C {lab_pin.sym} 2020 400 0 1 {name=l102 lab=vdd}
T {32/1 at about 130 uA: vc sits 0.68 V below vdd, 0.1 V Vsd for the mirror units} 2070 380 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2000 650 0 0 {name=R1 w=0.5e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 620 0 1 {name=l103 lab=vc}
C {lab_pin.sym} 2000 680 0 1 {name=l104 lab=vss}
T {about 3 kOhm: with the diode, under 1 kOhm on the 6 pF of 48 cascode gates, so vc settles in a few ns} 2070 630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 930 0 1 {name=l105 lab=vx}
C {lab_pin.sym} 1980 900 0 0 {name=l106 lab=en_b}
C {lab_pin.sym} 2020 870 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 2020 900 0 1 {name=l108 lab=vdd}
T {bias current off} 2070 880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1100 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 1 {name=l109 lab=vc}
C {lab_pin.sym} 1980 1100 0 0 {name=l110 lab=en_b}
C {lab_pin.sym} 2020 1130 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2020 1100 0 1 {name=l112 lab=vss}
T {vc parked at vss when off, so M23 recharges it fast at turn-on} 2070 1080 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 430 0 1 {name=l113 lab=en_b}
C {lab_pin.sym} 2380 400 0 0 {name=l114 lab=en}
C {lab_pin.sym} 2420 370 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 2420 400 0 1 {name=l116 lab=vdd}
T {enable inverter} 2470 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l117 lab=en_b}
C {lab_pin.sym} 2380 600 0 0 {name=l118 lab=en}
C {lab_pin.sym} 2420 630 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2420 600 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1400 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 1 {name=l121 lab=vc1}
C {lab_pin.sym} 1980 1400 0 0 {name=l122 lab=trim0}
C {lab_pin.sym} 2020 1430 0 1 {name=l123 lab=vc}
C {lab_pin.sym} 2020 1400 0 1 {name=l124 lab=vss}
T {pass gate, vc is below vdd minus Vt} 2070 1380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1600 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1630 0 1 {name=l125 lab=vc1}
C {lab_pin.sym} 1980 1600 0 0 {name=l126 lab=trim0}
C {lab_pin.sym} 2020 1570 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 2020 1600 0 1 {name=l128 lab=vdd}
T {pull-up} 2070 1580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=l129 lab=vc2}
C {lab_pin.sym} 1980 1800 0 0 {name=l130 lab=trim1}
C {lab_pin.sym} 2020 1830 0 1 {name=l131 lab=vc}
C {lab_pin.sym} 2020 1800 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2000 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2030 0 1 {name=l133 lab=vc2}
C {lab_pin.sym} 1980 2000 0 0 {name=l134 lab=trim1}
C {lab_pin.sym} 2020 1970 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 2020 2000 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2200 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2170 0 1 {name=l137 lab=vc4}
C {lab_pin.sym} 1980 2200 0 0 {name=l138 lab=trim2}
C {lab_pin.sym} 2020 2230 0 1 {name=l139 lab=vc}
C {lab_pin.sym} 2020 2200 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2400 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2430 0 1 {name=l141 lab=vc4}
C {lab_pin.sym} 1980 2400 0 0 {name=l142 lab=trim2}
C {lab_pin.sym} 2020 2370 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 2020 2400 0 1 {name=l144 lab=vdd}
T {Typed out by xschem/gen/tail_source.py: edit the script, not this file} -400 -280 0 0 0.25 0.25 {}
