v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=in_a}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=in_b}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=tail_feedback}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=direct_p}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=direct_n}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=trim0}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=trim1}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=trim2}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=en}
C {iopin.sym} -400 -20 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l12 lab=sa_1}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=in_a}
C {lab_pin.sym} 20 -30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l15 lab=vdd}
T {unit 64/0.2: Vsg 0.56 V at 100 uA at ss -40 C, gate area kept small for the 10 uA step} 70 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M2 l=0.2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l16 lab=in_a}
C {lab_pin.sym} -20 200 0 0 {name=l17 lab=vca}
C {lab_pin.sym} 20 170 0 1 {name=l18 lab=sa_1}
C {lab_pin.sym} 20 200 0 1 {name=l19 lab=vdd}
T {cascode, same unit: both source nodes match} 70 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M3 l=0.2u w=1024u ng=256 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l20 lab=sa_16}
C {lab_pin.sym} -20 400 0 0 {name=l21 lab=in_a}
C {lab_pin.sym} 20 370 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l23 lab=vdd}
T {16 fixed units} 70 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M4 l=0.2u w=1024u ng=256 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l24 lab=tail_feedback}
C {lab_pin.sym} -20 600 0 0 {name=l25 lab=vca}
C {lab_pin.sym} 20 570 0 1 {name=l26 lab=sa_16}
C {lab_pin.sym} 20 600 0 1 {name=l27 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M5 l=0.2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l28 lab=sa_t0}
C {lab_pin.sym} -20 800 0 0 {name=l29 lab=in_a}
C {lab_pin.sym} 20 770 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l31 lab=vdd}
T {trim0 unit} 70 780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M6 l=0.2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l32 lab=tail_feedback}
C {lab_pin.sym} -20 1000 0 0 {name=l33 lab=vca1}
C {lab_pin.sym} 20 970 0 1 {name=l34 lab=sa_t0}
C {lab_pin.sym} 20 1000 0 1 {name=l35 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M7 l=0.2u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l36 lab=sa_t1}
C {lab_pin.sym} -20 1200 0 0 {name=l37 lab=in_a}
C {lab_pin.sym} 20 1170 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l39 lab=vdd}
T {trim1, 2 units} 70 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=M8 l=0.2u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l40 lab=tail_feedback}
C {lab_pin.sym} -20 1400 0 0 {name=l41 lab=vca2}
C {lab_pin.sym} 20 1370 0 1 {name=l42 lab=sa_t1}
C {lab_pin.sym} 20 1400 0 1 {name=l43 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M9 l=0.2u w=256u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l44 lab=sa_t2}
C {lab_pin.sym} -20 1600 0 0 {name=l45 lab=in_a}
C {lab_pin.sym} 20 1570 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l47 lab=vdd}
T {trim2, 4 units} 70 1580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M10 l=0.2u w=256u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l48 lab=tail_feedback}
C {lab_pin.sym} -20 1800 0 0 {name=l49 lab=vca4}
C {lab_pin.sym} 20 1770 0 1 {name=l50 lab=sa_t2}
C {lab_pin.sym} 20 1800 0 1 {name=l51 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M11 l=0.2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l52 lab=sb_1}
C {lab_pin.sym} 980 0 0 0 {name=l53 lab=in_b}
C {lab_pin.sym} 1020 -30 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l55 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=M12 l=0.2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l56 lab=in_b}
C {lab_pin.sym} 980 200 0 0 {name=l57 lab=vcb}
C {lab_pin.sym} 1020 170 0 1 {name=l58 lab=sb_1}
C {lab_pin.sym} 1020 200 0 1 {name=l59 lab=vdd}
T {cascode, same unit: both source nodes match} 1070 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=M13 l=0.2u w=512u ng=128 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 430 0 1 {name=l60 lab=sp_16}
C {lab_pin.sym} 980 400 0 0 {name=l61 lab=in_b}
C {lab_pin.sym} 1020 370 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1020 400 0 1 {name=l63 lab=vdd}
T {half unit 32/0.2: 16 of them carry half of the direct tail} 1070 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=M14 l=0.13u w=256u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l64 lab=direct_p}
C {lab_pin.sym} 980 600 0 0 {name=l65 lab=vcb}
C {lab_pin.sym} 1020 570 0 1 {name=l66 lab=sp_16}
C {lab_pin.sym} 1020 600 0 1 {name=l67 lab=vdd}
T {16/0.13 cascode: low output capacitance, Vdsat under 0.2 V at 2 mA, ss} 1070 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=M15 l=0.2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 830 0 1 {name=l68 lab=sp_t0}
C {lab_pin.sym} 980 800 0 0 {name=l69 lab=in_b}
C {lab_pin.sym} 1020 770 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 1020 800 0 1 {name=l71 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=M16 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1030 0 1 {name=l72 lab=direct_p}
C {lab_pin.sym} 980 1000 0 0 {name=l73 lab=vcb1}
C {lab_pin.sym} 1020 970 0 1 {name=l74 lab=sp_t0}
C {lab_pin.sym} 1020 1000 0 1 {name=l75 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=M17 l=0.2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 1 {name=l76 lab=sp_t1}
C {lab_pin.sym} 980 1200 0 0 {name=l77 lab=in_b}
C {lab_pin.sym} 1020 1170 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1020 1200 0 1 {name=l79 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=M18 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1430 0 1 {name=l80 lab=direct_p}
C {lab_pin.sym} 980 1400 0 0 {name=l81 lab=vcb2}
C {lab_pin.sym} 1020 1370 0 1 {name=l82 lab=sp_t1}
C {lab_pin.sym} 1020 1400 0 1 {name=l83 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1600 0 0 {name=M19 l=0.2u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1630 0 1 {name=l84 lab=sp_t2}
C {lab_pin.sym} 980 1600 0 0 {name=l85 lab=in_b}
C {lab_pin.sym} 1020 1570 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1020 1600 0 1 {name=l87 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1800 0 0 {name=M20 l=0.13u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1830 0 1 {name=l88 lab=direct_p}
C {lab_pin.sym} 980 1800 0 0 {name=l89 lab=vcb4}
C {lab_pin.sym} 1020 1770 0 1 {name=l90 lab=sp_t2}
C {lab_pin.sym} 1020 1800 0 1 {name=l91 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=M34 l=0.2u w=512u ng=128 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 430 0 1 {name=l92 lab=sn_16}
C {lab_pin.sym} 1580 400 0 0 {name=l93 lab=in_b}
C {lab_pin.sym} 1620 370 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1620 400 0 1 {name=l95 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M35 l=0.13u w=256u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l96 lab=direct_n}
C {lab_pin.sym} 1580 600 0 0 {name=l97 lab=vcb}
C {lab_pin.sym} 1620 570 0 1 {name=l98 lab=sn_16}
C {lab_pin.sym} 1620 600 0 1 {name=l99 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=M36 l=0.2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 830 0 1 {name=l100 lab=sn_t0}
C {lab_pin.sym} 1580 800 0 0 {name=l101 lab=in_b}
C {lab_pin.sym} 1620 770 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 1620 800 0 1 {name=l103 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=M37 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1030 0 1 {name=l104 lab=direct_n}
C {lab_pin.sym} 1580 1000 0 0 {name=l105 lab=vcb1}
C {lab_pin.sym} 1620 970 0 1 {name=l106 lab=sn_t0}
C {lab_pin.sym} 1620 1000 0 1 {name=l107 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=M38 l=0.2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 1 {name=l108 lab=sn_t1}
C {lab_pin.sym} 1580 1200 0 0 {name=l109 lab=in_b}
C {lab_pin.sym} 1620 1170 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 1620 1200 0 1 {name=l111 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1400 0 0 {name=M39 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1430 0 1 {name=l112 lab=direct_n}
C {lab_pin.sym} 1580 1400 0 0 {name=l113 lab=vcb2}
C {lab_pin.sym} 1620 1370 0 1 {name=l114 lab=sn_t1}
C {lab_pin.sym} 1620 1400 0 1 {name=l115 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1600 0 0 {name=M40 l=0.2u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1630 0 1 {name=l116 lab=sn_t2}
C {lab_pin.sym} 1580 1600 0 0 {name=l117 lab=in_b}
C {lab_pin.sym} 1620 1570 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 1620 1600 0 1 {name=l119 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=M41 l=0.13u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1830 0 1 {name=l120 lab=direct_n}
C {lab_pin.sym} 1580 1800 0 0 {name=l121 lab=vcb4}
C {lab_pin.sym} 1620 1770 0 1 {name=l122 lab=sn_t2}
C {lab_pin.sym} 1620 1800 0 1 {name=l123 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l124 lab=in_a}
C {lab_pin.sym} 2380 0 0 0 {name=l125 lab=en}
C {lab_pin.sym} 2420 -30 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 2420 0 0 1 {name=l127 lab=vdd}
T {mirror gates to vdd when off} 2470 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 230 0 1 {name=l128 lab=in_b}
C {lab_pin.sym} 2380 200 0 0 {name=l129 lab=en}
C {lab_pin.sym} 2420 170 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 2420 200 0 1 {name=l131 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=M45 l=0.2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 430 0 1 {name=l132 lab=nka}
C {lab_pin.sym} 2380 400 0 0 {name=l133 lab=in_a}
C {lab_pin.sym} 2420 370 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 2420 400 0 1 {name=l135 lab=vdd}
T {copy of the feedback reference, a quarter unit} 2470 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=M46 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l136 lab=nka}
C {lab_pin.sym} 2380 600 0 0 {name=l137 lab=nka}
C {lab_pin.sym} 2420 630 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 2420 600 0 1 {name=l139 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 400 0 0 {name=M47 l=0.2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 430 0 1 {name=l140 lab=nkb}
C {lab_pin.sym} 2780 400 0 0 {name=l141 lab=in_b}
C {lab_pin.sym} 2820 370 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 2820 400 0 1 {name=l143 lab=vdd}
T {copy of the direct reference} 2870 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=M48 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l144 lab=nkb}
C {lab_pin.sym} 2780 600 0 0 {name=l145 lab=nkb}
C {lab_pin.sym} 2820 630 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 2820 600 0 1 {name=l147 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 400 0 0 {name=M23 l=0.2u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 430 0 1 {name=l148 lab=vca}
C {lab_pin.sym} 3180 400 0 0 {name=l149 lab=vca}
C {lab_pin.sym} 3220 370 0 1 {name=l150 lab=vxa}
C {lab_pin.sym} 3220 400 0 1 {name=l151 lab=vdd}
T {feedback cascode gates: short diode, size in tail_source_sizes.tsv} 3270 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 200 0 0 {name=M24 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 230 0 1 {name=l152 lab=vxa}
C {lab_pin.sym} 3180 200 0 0 {name=l153 lab=en_b}
C {lab_pin.sym} 3220 170 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 3220 200 0 1 {name=l155 lab=vdd}
T {bias current off} 3270 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 600 0 0 {name=M49 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 570 0 1 {name=l156 lab=vca}
C {lab_pin.sym} 3180 600 0 0 {name=l157 lab=nka}
C {lab_pin.sym} 3220 630 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 3220 600 0 1 {name=l159 lab=vss}
T {own copy, one to one} 3270 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 800 0 0 {name=M50 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 770 0 1 {name=l160 lab=vca}
C {lab_pin.sym} 3180 800 0 0 {name=l161 lab=nkb}
C {lab_pin.sym} 3220 830 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 3220 800 0 1 {name=l163 lab=vss}
T {a quarter of the other side's copy} 3270 780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1000 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 970 0 1 {name=l164 lab=vca}
C {lab_pin.sym} 3180 1000 0 0 {name=l165 lab=en_b}
C {lab_pin.sym} 3220 1030 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 3220 1000 0 1 {name=l167 lab=vss}
T {parked at vss when off, so the diode lifts it fast at turn-on} 3270 980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 400 0 0 {name=M42 l=0.2u w=1.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 430 0 1 {name=l168 lab=vcb}
C {lab_pin.sym} 3580 400 0 0 {name=l169 lab=vcb}
C {lab_pin.sym} 3620 370 0 1 {name=l170 lab=vxb}
C {lab_pin.sym} 3620 400 0 1 {name=l171 lab=vdd}
T {direct cascode gates: short diode, size in tail_source_sizes.tsv} 3670 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 200 0 0 {name=M43 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 230 0 1 {name=l172 lab=vxb}
C {lab_pin.sym} 3580 200 0 0 {name=l173 lab=en_b}
C {lab_pin.sym} 3620 170 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 3620 200 0 1 {name=l175 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 600 0 0 {name=M51 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 570 0 1 {name=l176 lab=vcb}
C {lab_pin.sym} 3580 600 0 0 {name=l177 lab=nkb}
C {lab_pin.sym} 3620 630 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 3620 600 0 1 {name=l179 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 800 0 0 {name=M52 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 770 0 1 {name=l180 lab=vcb}
C {lab_pin.sym} 3580 800 0 0 {name=l181 lab=nka}
C {lab_pin.sym} 3620 830 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 3620 800 0 1 {name=l183 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1000 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 970 0 1 {name=l184 lab=vcb}
C {lab_pin.sym} 3580 1000 0 0 {name=l185 lab=en_b}
C {lab_pin.sym} 3620 1030 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 3620 1000 0 1 {name=l187 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1230 0 1 {name=l188 lab=en_b}
C {lab_pin.sym} 2380 1200 0 0 {name=l189 lab=en}
C {lab_pin.sym} 2420 1170 0 1 {name=l190 lab=vdd}
C {lab_pin.sym} 2420 1200 0 1 {name=l191 lab=vdd}
T {enable inverter} 2470 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1400 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1370 0 1 {name=l192 lab=en_b}
C {lab_pin.sym} 2380 1400 0 0 {name=l193 lab=en}
C {lab_pin.sym} 2420 1430 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 2420 1400 0 1 {name=l195 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1400 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1370 0 1 {name=l196 lab=vca1}
C {lab_pin.sym} 3180 1400 0 0 {name=l197 lab=trim0}
C {lab_pin.sym} 3220 1430 0 1 {name=l198 lab=vca}
C {lab_pin.sym} 3220 1400 0 1 {name=l199 lab=vss}
T {pass gate, the gate line is below vdd minus Vt} 3270 1380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1600 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1630 0 1 {name=l200 lab=vca1}
C {lab_pin.sym} 3180 1600 0 0 {name=l201 lab=trim0}
C {lab_pin.sym} 3220 1570 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 3220 1600 0 1 {name=l203 lab=vdd}
T {pull-up} 3270 1580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1800 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1770 0 1 {name=l204 lab=vca2}
C {lab_pin.sym} 3180 1800 0 0 {name=l205 lab=trim1}
C {lab_pin.sym} 3220 1830 0 1 {name=l206 lab=vca}
C {lab_pin.sym} 3220 1800 0 1 {name=l207 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 2000 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 2030 0 1 {name=l208 lab=vca2}
C {lab_pin.sym} 3180 2000 0 0 {name=l209 lab=trim1}
C {lab_pin.sym} 3220 1970 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 3220 2000 0 1 {name=l211 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 2200 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 2170 0 1 {name=l212 lab=vca4}
C {lab_pin.sym} 3180 2200 0 0 {name=l213 lab=trim2}
C {lab_pin.sym} 3220 2230 0 1 {name=l214 lab=vca}
C {lab_pin.sym} 3220 2200 0 1 {name=l215 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 2400 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 2430 0 1 {name=l216 lab=vca4}
C {lab_pin.sym} 3180 2400 0 0 {name=l217 lab=trim2}
C {lab_pin.sym} 3220 2370 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} 3220 2400 0 1 {name=l219 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1400 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1370 0 1 {name=l220 lab=vcb1}
C {lab_pin.sym} 3580 1400 0 0 {name=l221 lab=trim0}
C {lab_pin.sym} 3620 1430 0 1 {name=l222 lab=vcb}
C {lab_pin.sym} 3620 1400 0 1 {name=l223 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1600 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1630 0 1 {name=l224 lab=vcb1}
C {lab_pin.sym} 3580 1600 0 0 {name=l225 lab=trim0}
C {lab_pin.sym} 3620 1570 0 1 {name=l226 lab=vdd}
C {lab_pin.sym} 3620 1600 0 1 {name=l227 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1800 0 0 {name=M55 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1770 0 1 {name=l228 lab=vcb2}
C {lab_pin.sym} 3580 1800 0 0 {name=l229 lab=trim1}
C {lab_pin.sym} 3620 1830 0 1 {name=l230 lab=vcb}
C {lab_pin.sym} 3620 1800 0 1 {name=l231 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 2000 0 0 {name=M56 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 2030 0 1 {name=l232 lab=vcb2}
C {lab_pin.sym} 3580 2000 0 0 {name=l233 lab=trim1}
C {lab_pin.sym} 3620 1970 0 1 {name=l234 lab=vdd}
C {lab_pin.sym} 3620 2000 0 1 {name=l235 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 2200 0 0 {name=M57 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 2170 0 1 {name=l236 lab=vcb4}
C {lab_pin.sym} 3580 2200 0 0 {name=l237 lab=trim2}
C {lab_pin.sym} 3620 2230 0 1 {name=l238 lab=vcb}
C {lab_pin.sym} 3620 2200 0 1 {name=l239 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 2400 0 0 {name=M58 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 2430 0 1 {name=l240 lab=vcb4}
C {lab_pin.sym} 3580 2400 0 0 {name=l241 lab=trim2}
C {lab_pin.sym} 3620 2370 0 1 {name=l242 lab=vdd}
C {lab_pin.sym} 3620 2400 0 1 {name=l243 lab=vdd}
T {Typed out by xschem/gen/tail_source.py: edit the script, not this file} -400 -280 0 0 0.25 0.25 {}
