v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=io1 lab=tank_p}
C {iopin.sym} -600 -380 0 0 {name=io2 lab=tank_n}
C {iopin.sym} -600 -360 0 0 {name=io3 lab=out_p}
C {iopin.sym} -600 -340 0 0 {name=io4 lab=out_n}
C {iopin.sym} -600 -320 0 0 {name=io5 lab=ibias}
C {iopin.sym} -600 -300 0 0 {name=io6 lab=en}
C {iopin.sym} -600 -280 0 0 {name=io7 lab=vdd}
C {iopin.sym} -600 -260 0 0 {name=io8 lab=vss}
T {BIAS} 0 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MREF l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=ncut}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
T {5/1 on the ibias gate line: 61 uA} 60 180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MCUT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=en_on}
C {lab_pin.sym} 20 30 0 1 {name=l15 lab=ncut}
C {lab_pin.sym} 20 0 0 1 {name=l16 lab=vss}
T {drain side, so its drop leaves the mirror exact} 60 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MDIO l=0.2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l17 lab=pbias}
C {lab_pin.sym} -20 -200 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 20 -230 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l20 lab=vdd}
T {61 uA unit at 6.1 uA/um} 60 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -170 0 1 {name=l21 lab=pbias}
C {lab_pin.sym} 580 -200 0 0 {name=l22 lab=en_on}
C {lab_pin.sym} 620 -230 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 620 -200 0 1 {name=l24 lab=vdd}
T {holds the tail gate at vdd when disabled} 660 -220 0 0 0.3 0.3 {}
T {ENABLE} 0 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l25 lab=en_b}
C {lab_pin.sym} -20 600 0 0 {name=l26 lab=en}
C {lab_pin.sym} 20 570 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l28 lab=vdd}
T {logic size, drives two small gates} 60 580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l29 lab=en_b}
C {lab_pin.sym} -20 800 0 0 {name=l30 lab=en}
C {lab_pin.sym} 20 830 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l33 lab=en_on}
C {lab_pin.sym} 380 600 0 0 {name=l34 lab=en_b}
C {lab_pin.sym} 420 570 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 420 600 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l37 lab=en_on}
C {lab_pin.sym} 380 800 0 0 {name=l38 lab=en_b}
C {lab_pin.sym} 420 830 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 420 800 0 1 {name=l40 lab=vss}
T {PAIR} 1200 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MTAIL l=0.2u w=130u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=l42 lab=pbias}
C {lab_pin.sym} 1220 -30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l44 lab=vdd}
T {13 units, 0.8 mA: about 0.3 Vpp into the divider, so that the tank pairs can have the current} 1260 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_rf_pmos.sym} 1200 300 0 0 {name=MINP l=0.13u w=30u ng=6 m=1 rfmode=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l45 lab=out_n}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=tank_p}
C {lab_pin.sym} 1220 270 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 1220 300 0 1 {name=l48 lab=tail}
T {RF device on the tank; 30 um: low Vsg at 1 mA, input about 50 fF} 1260 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_rf_pmos.sym} 1800 300 0 0 {name=MINN l=0.13u w=30u ng=6 m=1 rfmode=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 330 0 1 {name=l49 lab=out_p}
C {lab_pin.sym} 1780 300 0 0 {name=l50 lab=tank_n}
C {lab_pin.sym} 1820 270 0 1 {name=l51 lab=tail}
C {lab_pin.sym} 1820 300 0 1 {name=l52 lab=tail}
T {wells tied to tail, no body effect} 1860 280 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RLN w=2e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 1 {name=l53 lab=out_n}
C {lab_pin.sym} 1200 630 0 1 {name=l54 lab=vss}
T {200 Ohm: output near 0.2 V, pole above 4.9 GHz with 100 fF} 1260 580 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1800 600 0 0 {name=RLP w=2e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 570 0 1 {name=l55 lab=out_p}
C {lab_pin.sym} 1800 630 0 1 {name=l56 lab=vss}
