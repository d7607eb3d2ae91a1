v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {DIRECT PAIR} -200 -260 0 0 0.5 0.5 {}
T {60/0.13 um, 12 fingers of 5 um: fast, carries
the gain at the top of control} 60 -200 0 0 0.25 0.25 {}
T {Well tied to the common source} 60 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_rf_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=60u ng=12 m=1 rfmode=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l1 lab=tank_p}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=tank_n}
C {lab_pin.sym} 20 -130 0 1 {name=l3 lab=src}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=src}
C {sg13g2_pr/sg13_lv_rf_pmos.sym} 0 100 0 0 {name=M2 l=0.13u w=60u ng=12 m=1 rfmode=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=tank_n}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=tank_p}
C {lab_pin.sym} 20 70 0 1 {name=l7 lab=src}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=src}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=tank_p}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=tank_n}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=src}
