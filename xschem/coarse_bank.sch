v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=tank_p}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=tank_n}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=bank0}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=bank1}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=bank2}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=bank3}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -400 200 0 0 {name=CFIX w=6e-6 l=6e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -400 170 0 1 {name=l9 lab=tank_p}
C {lab_pin.sym} -400 230 0 1 {name=l10 lab=tank_n}
T {fixed centring cap across the tank: puts code 8 at 4.9 GHz at tt} -330 180 0 0 0.25 0.25 {}
T {BIT 0} 0 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CP0_0 w=6.1e-6 l=6.1e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l11 lab=tank_p}
C {lab_pin.sym} 0 30 0 1 {name=l12 lab=plate_a0}
T {unit: about 43 fF step once the off-state share is taken} 70 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CN0_0 w=6.1e-6 l=6.1e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l13 lab=tank_n}
C {lab_pin.sym} 400 30 0 1 {name=l14 lab=plate_b0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MS0 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l15 lab=plate_a0}
C {lab_pin.sym} -20 320 0 0 {name=l16 lab=bank0}
C {lab_pin.sym} 20 350 0 1 {name=l17 lab=plate_b0}
C {lab_pin.sym} 20 320 0 1 {name=l18 lab=vss}
T {32 um a unit: Q above 45 on, off share under 200 fF} 70 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MP0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l19 lab=bias0}
C {lab_pin.sym} -20 520 0 0 {name=l20 lab=bank0}
C {lab_pin.sym} 20 490 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=l22 lab=vdd}
T {off bit: bias node to vdd, plates to vdd/2 through the divider} 70 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MN0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l23 lab=bias0}
C {lab_pin.sym} -20 720 0 0 {name=l24 lab=bank0}
C {lab_pin.sym} 20 750 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 20 720 0 1 {name=l26 lab=vss}
T {on bit: plates to ground} 70 700 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 400 520 0 0 {name=RA0 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 490 0 1 {name=l27 lab=bias0}
C {lab_pin.sym} 400 550 0 1 {name=l28 lab=plate_a0}
T {24 kOhm, 12 kOhm with the ground leg: MSB plate tau about 12 ns, light tank loading} 470 500 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 400 720 0 0 {name=RB0 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 690 0 1 {name=l29 lab=bias0}
C {lab_pin.sym} 400 750 0 1 {name=l30 lab=plate_b0}
C {sg13g2_pr/rppd.sym} 800 520 0 0 {name=RGA0 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 490 0 1 {name=l31 lab=plate_a0}
C {lab_pin.sym} 800 550 0 1 {name=l32 lab=vss}
T {ground leg equal to the bias leg: off plate at vdd/2, off switch under 1.32 V} 870 500 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 800 720 0 0 {name=RGB0 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 690 0 1 {name=l33 lab=plate_b0}
C {lab_pin.sym} 800 750 0 1 {name=l34 lab=vss}
T {BIT 1} 1400 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CP1_0 w=6.1e-6 l=6.1e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l35 lab=tank_p}
C {lab_pin.sym} 1400 30 0 1 {name=l36 lab=plate_a1}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CN1_0 w=6.1e-6 l=6.1e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l37 lab=tank_n}
C {lab_pin.sym} 1800 30 0 1 {name=l38 lab=plate_b1}
C {sg13g2_pr/cap_cmim.sym} 1400 120 0 0 {name=CP1_1 w=6.1e-6 l=6.1e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1400 90 0 1 {name=l39 lab=tank_p}
C {lab_pin.sym} 1400 150 0 1 {name=l40 lab=plate_a1}
C {sg13g2_pr/cap_cmim.sym} 1800 120 0 0 {name=CN1_1 w=6.1e-6 l=6.1e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1800 90 0 1 {name=l41 lab=tank_n}
C {lab_pin.sym} 1800 150 0 1 {name=l42 lab=plate_b1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 440 0 0 {name=MS1 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 410 0 1 {name=l43 lab=plate_a1}
C {lab_pin.sym} 1380 440 0 0 {name=l44 lab=bank1}
C {lab_pin.sym} 1420 470 0 1 {name=l45 lab=plate_b1}
C {lab_pin.sym} 1420 440 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 640 0 0 {name=MP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l47 lab=bias1}
C {lab_pin.sym} 1380 640 0 0 {name=l48 lab=bank1}
C {lab_pin.sym} 1420 610 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1420 640 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 840 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 810 0 1 {name=l51 lab=bias1}
C {lab_pin.sym} 1380 840 0 0 {name=l52 lab=bank1}
C {lab_pin.sym} 1420 870 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1420 840 0 1 {name=l54 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 640 0 0 {name=RA1 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 610 0 1 {name=l55 lab=bias1}
C {lab_pin.sym} 1800 670 0 1 {name=l56 lab=plate_a1}
C {sg13g2_pr/rppd.sym} 1800 840 0 0 {name=RB1 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 810 0 1 {name=l57 lab=bias1}
C {lab_pin.sym} 1800 870 0 1 {name=l58 lab=plate_b1}
C {sg13g2_pr/rppd.sym} 2200 640 0 0 {name=RGA1 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 610 0 1 {name=l59 lab=plate_a1}
C {lab_pin.sym} 2200 670 0 1 {name=l60 lab=vss}
C {sg13g2_pr/rppd.sym} 2200 840 0 0 {name=RGB1 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 810 0 1 {name=l61 lab=plate_b1}
C {lab_pin.sym} 2200 870 0 1 {name=l62 lab=vss}
T {BIT 2} 2800 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=CP2_0 w=6.1e-6 l=6.1e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 1 {name=l63 lab=tank_p}
C {lab_pin.sym} 2800 30 0 1 {name=l64 lab=plate_a2}
C {sg13g2_pr/cap_cmim.sym} 3200 0 0 0 {name=CN2_0 w=6.1e-6 l=6.1e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 1 {name=l65 lab=tank_n}
C {lab_pin.sym} 3200 30 0 1 {name=l66 lab=plate_b2}
C {sg13g2_pr/cap_cmim.sym} 2800 120 0 0 {name=CP2_1 w=6.1e-6 l=6.1e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2800 90 0 1 {name=l67 lab=tank_p}
C {lab_pin.sym} 2800 150 0 1 {name=l68 lab=plate_a2}
C {sg13g2_pr/cap_cmim.sym} 3200 120 0 0 {name=CN2_1 w=6.1e-6 l=6.1e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 3200 90 0 1 {name=l69 lab=tank_n}
C {lab_pin.sym} 3200 150 0 1 {name=l70 lab=plate_b2}
C {sg13g2_pr/cap_cmim.sym} 2800 240 0 0 {name=CP2_2 w=6.1e-6 l=6.1e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2800 210 0 1 {name=l71 lab=tank_p}
C {lab_pin.sym} 2800 270 0 1 {name=l72 lab=plate_a2}
C {sg13g2_pr/cap_cmim.sym} 3200 240 0 0 {name=CN2_2 w=6.1e-6 l=6.1e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 3200 210 0 1 {name=l73 lab=tank_n}
C {lab_pin.sym} 3200 270 0 1 {name=l74 lab=plate_b2}
C {sg13g2_pr/cap_cmim.sym} 2800 360 0 0 {name=CP2_3 w=6.1e-6 l=6.1e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2800 330 0 1 {name=l75 lab=tank_p}
C {lab_pin.sym} 2800 390 0 1 {name=l76 lab=plate_a2}
C {sg13g2_pr/cap_cmim.sym} 3200 360 0 0 {name=CN2_3 w=6.1e-6 l=6.1e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 3200 330 0 1 {name=l77 lab=tank_n}
C {lab_pin.sym} 3200 390 0 1 {name=l78 lab=plate_b2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 680 0 0 {name=MS2 l=0.13u w=128u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 650 0 1 {name=l79 lab=plate_a2}
C {lab_pin.sym} 2780 680 0 0 {name=l80 lab=bank2}
C {lab_pin.sym} 2820 710 0 1 {name=l81 lab=plate_b2}
C {lab_pin.sym} 2820 680 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 880 0 0 {name=MP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 910 0 1 {name=l83 lab=bias2}
C {lab_pin.sym} 2780 880 0 0 {name=l84 lab=bank2}
C {lab_pin.sym} 2820 850 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2820 880 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1080 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1050 0 1 {name=l87 lab=bias2}
C {lab_pin.sym} 2780 1080 0 0 {name=l88 lab=bank2}
C {lab_pin.sym} 2820 1110 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 2820 1080 0 1 {name=l90 lab=vss}
C {sg13g2_pr/rppd.sym} 3200 880 0 0 {name=RA2 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 850 0 1 {name=l91 lab=bias2}
C {lab_pin.sym} 3200 910 0 1 {name=l92 lab=plate_a2}
C {sg13g2_pr/rppd.sym} 3200 1080 0 0 {name=RB2 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 1050 0 1 {name=l93 lab=bias2}
C {lab_pin.sym} 3200 1110 0 1 {name=l94 lab=plate_b2}
C {sg13g2_pr/rppd.sym} 3600 880 0 0 {name=RGA2 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 850 0 1 {name=l95 lab=plate_a2}
C {lab_pin.sym} 3600 910 0 1 {name=l96 lab=vss}
C {sg13g2_pr/rppd.sym} 3600 1080 0 0 {name=RGB2 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 1050 0 1 {name=l97 lab=plate_b2}
C {lab_pin.sym} 3600 1110 0 1 {name=l98 lab=vss}
T {BIT 3} 4200 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 4200 0 0 0 {name=CP3_0 w=6.1e-6 l=6.1e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 4200 -30 0 1 {name=l99 lab=tank_p}
C {lab_pin.sym} 4200 30 0 1 {name=l100 lab=plate_a3}
C {sg13g2_pr/cap_cmim.sym} 4600 0 0 0 {name=CN3_0 w=6.1e-6 l=6.1e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 4600 -30 0 1 {name=l101 lab=tank_n}
C {lab_pin.sym} 4600 30 0 1 {name=l102 lab=plate_b3}
C {sg13g2_pr/cap_cmim.sym} 4200 120 0 0 {name=CP3_1 w=6.1e-6 l=6.1e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 4200 90 0 1 {name=l103 lab=tank_p}
C {lab_pin.sym} 4200 150 0 1 {name=l104 lab=plate_a3}
C {sg13g2_pr/cap_cmim.sym} 4600 120 0 0 {name=CN3_1 w=6.1e-6 l=6.1e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 4600 90 0 1 {name=l105 lab=tank_n}
C {lab_pin.sym} 4600 150 0 1 {name=l106 lab=plate_b3}
C {sg13g2_pr/cap_cmim.sym} 4200 240 0 0 {name=CP3_2 w=6.1e-6 l=6.1e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 4200 210 0 1 {name=l107 lab=tank_p}
C {lab_pin.sym} 4200 270 0 1 {name=l108 lab=plate_a3}
C {sg13g2_pr/cap_cmim.sym} 4600 240 0 0 {name=CN3_2 w=6.1e-6 l=6.1e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 4600 210 0 1 {name=l109 lab=tank_n}
C {lab_pin.sym} 4600 270 0 1 {name=l110 lab=plate_b3}
C {sg13g2_pr/cap_cmim.sym} 4200 360 0 0 {name=CP3_3 w=6.1e-6 l=6.1e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 4200 330 0 1 {name=l111 lab=tank_p}
C {lab_pin.sym} 4200 390 0 1 {name=l112 lab=plate_a3}
C {sg13g2_pr/cap_cmim.sym} 4600 360 0 0 {name=CN3_3 w=6.1e-6 l=6.1e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 4600 330 0 1 {name=l113 lab=tank_n}
C {lab_pin.sym} 4600 390 0 1 {name=l114 lab=plate_b3}
C {sg13g2_pr/cap_cmim.sym} 4200 480 0 0 {name=CP3_4 w=6.1e-6 l=6.1e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 4200 450 0 1 {name=l115 lab=tank_p}
C {lab_pin.sym} 4200 510 0 1 {name=l116 lab=plate_a3}
C {sg13g2_pr/cap_cmim.sym} 4600 480 0 0 {name=CN3_4 w=6.1e-6 l=6.1e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 4600 450 0 1 {name=l117 lab=tank_n}
C {lab_pin.sym} 4600 510 0 1 {name=l118 lab=plate_b3}
C {sg13g2_pr/cap_cmim.sym} 4200 600 0 0 {name=CP3_5 w=6.1e-6 l=6.1e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 4200 570 0 1 {name=l119 lab=tank_p}
C {lab_pin.sym} 4200 630 0 1 {name=l120 lab=plate_a3}
C {sg13g2_pr/cap_cmim.sym} 4600 600 0 0 {name=CN3_5 w=6.1e-6 l=6.1e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 4600 570 0 1 {name=l121 lab=tank_n}
C {lab_pin.sym} 4600 630 0 1 {name=l122 lab=plate_b3}
C {sg13g2_pr/cap_cmim.sym} 4200 720 0 0 {name=CP3_6 w=6.1e-6 l=6.1e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 4200 690 0 1 {name=l123 lab=tank_p}
C {lab_pin.sym} 4200 750 0 1 {name=l124 lab=plate_a3}
C {sg13g2_pr/cap_cmim.sym} 4600 720 0 0 {name=CN3_6 w=6.1e-6 l=6.1e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 4600 690 0 1 {name=l125 lab=tank_n}
C {lab_pin.sym} 4600 750 0 1 {name=l126 lab=plate_b3}
C {sg13g2_pr/cap_cmim.sym} 4200 840 0 0 {name=CP3_7 w=6.1e-6 l=6.1e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 4200 810 0 1 {name=l127 lab=tank_p}
C {lab_pin.sym} 4200 870 0 1 {name=l128 lab=plate_a3}
C {sg13g2_pr/cap_cmim.sym} 4600 840 0 0 {name=CN3_7 w=6.1e-6 l=6.1e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 4600 810 0 1 {name=l129 lab=tank_n}
C {lab_pin.sym} 4600 870 0 1 {name=l130 lab=plate_b3}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1160 0 0 {name=MS3 l=0.13u w=256u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1130 0 1 {name=l131 lab=plate_a3}
C {lab_pin.sym} 4180 1160 0 0 {name=l132 lab=bank3}
C {lab_pin.sym} 4220 1190 0 1 {name=l133 lab=plate_b3}
C {lab_pin.sym} 4220 1160 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1360 0 0 {name=MP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1390 0 1 {name=l135 lab=bias3}
C {lab_pin.sym} 4180 1360 0 0 {name=l136 lab=bank3}
C {lab_pin.sym} 4220 1330 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 4220 1360 0 1 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1560 0 0 {name=MN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1530 0 1 {name=l139 lab=bias3}
C {lab_pin.sym} 4180 1560 0 0 {name=l140 lab=bank3}
C {lab_pin.sym} 4220 1590 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 4220 1560 0 1 {name=l142 lab=vss}
C {sg13g2_pr/rppd.sym} 4600 1360 0 0 {name=RA3 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4600 1330 0 1 {name=l143 lab=bias3}
C {lab_pin.sym} 4600 1390 0 1 {name=l144 lab=plate_a3}
C {sg13g2_pr/rppd.sym} 4600 1560 0 0 {name=RB3 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4600 1530 0 1 {name=l145 lab=bias3}
C {lab_pin.sym} 4600 1590 0 1 {name=l146 lab=plate_b3}
C {sg13g2_pr/rppd.sym} 5000 1360 0 0 {name=RGA3 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5000 1330 0 1 {name=l147 lab=plate_a3}
C {lab_pin.sym} 5000 1390 0 1 {name=l148 lab=vss}
C {sg13g2_pr/rppd.sym} 5000 1560 0 0 {name=RGB3 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5000 1530 0 1 {name=l149 lab=plate_b3}
C {lab_pin.sym} 5000 1590 0 1 {name=l150 lab=vss}
T {Typed out by xschem/gen/coarse_bank.py: edit the script, not this file} -400 -280 0 0 0.25 0.25 {}
