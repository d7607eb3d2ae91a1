v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=wb}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=replica}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=fa}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=fb}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=tail}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=en}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=vss}
T {WEAK-INVERSION SINK FAMILY, UNITS OF 5/0.5 UM AT 3 UA} 0 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M10 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=replica}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=wb}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=ns}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=vss}
T {8 units: the replica loop's 24 uA} 70 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M19 l=0.5u w=360u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l12 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l13 lab=wb}
C {lab_pin.sym} 20 230 0 1 {name=l14 lab=ns}
C {lab_pin.sym} 20 200 0 1 {name=l15 lab=vss}
T {72 units: 220 uA, Vdsat under 80 mV at ss -40 C; L = 0.5 um keeps the wb line near 2 pF} 70 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M16 l=0.5u w=125u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l16 lab=fa}
C {lab_pin.sym} -20 400 0 0 {name=l17 lab=wb}
C {lab_pin.sym} 20 430 0 1 {name=l18 lab=ns}
C {lab_pin.sym} 20 400 0 1 {name=l19 lab=vss}
T {25 units: 76 uA floor on the direct side, about 1.5 mA of direct tail at vtune 0.4 V} 70 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M18 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l20 lab=fb}
C {lab_pin.sym} -20 600 0 0 {name=l21 lab=wb}
C {lab_pin.sym} 20 630 0 1 {name=l22 lab=ns}
C {lab_pin.sym} 20 600 0 1 {name=l23 lab=vss}
T {4 units: 12 uA floor} 70 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M14 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l24 lab=ns}
C {lab_pin.sym} -20 800 0 0 {name=l25 lab=en}
C {lab_pin.sym} 20 830 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l27 lab=vss}
T {cuts sink leakage when off, 4 mV drop shared by every unit} 70 780 0 0 0.25 0.25 {}
