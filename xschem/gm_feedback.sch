v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {FEEDBACK PAIR} -200 -260 0 0 0.5 0.5 {}
T {140/0.26 um, 28 fingers of 5 um, RF device: slow on
purpose. Its channel lag is what tunes the tank as the
split moves, against the direct pair's lead. Longer L gives
more range and less start-up gain: 0.26 um is the longest
that keeps a loop gain of 1.8 at the three corners with the
direct pair's degeneration (frontier in the design notes)} 60 -200 0 0 0.25 0.25 {}
T {Both wells tied to tail_feedback, so the two
devices share one n-well (no body effect at the
source swing, which the secondary moves)} 60 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_rf_pmos.sym} 0 -100 0 0 {name=M1 l=0.26u w=140u ng=28 m=1 rfmode=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l1 lab=tank_p}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=tank_n}
C {lab_pin.sym} 20 -130 0 1 {name=l3 lab=src_p}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=tail_feedback}
C {sg13g2_pr/sg13_lv_rf_pmos.sym} 0 100 0 0 {name=M2 l=0.26u w=140u ng=28 m=1 rfmode=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=tank_n}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=tank_p}
C {lab_pin.sym} 20 70 0 1 {name=l7 lab=src_n}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=tail_feedback}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=tank_p}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=tank_n}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=src_p}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=src_n}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=tail_feedback}
