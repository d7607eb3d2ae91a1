v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=tank_p}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=tank_n}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=direct_p}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=direct_n}
T {DIRECT PAIR} -200 -260 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_rf_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=120u ng=24 m=1 rfmode=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l5 lab=tank_p}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=tank_n}
C {lab_pin.sym} 20 -130 0 1 {name=l7 lab=direct_p}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=direct_p}
T {RF device, fast (omega tau about 0.15 at 4.9 GHz); its own well on its own source} 70 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_rf_pmos.sym} 0 100 0 0 {name=M2 l=0.13u w=120u ng=24 m=1 rfmode=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l9 lab=tank_n}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=tank_p}
C {lab_pin.sym} 20 70 0 1 {name=l11 lab=direct_n}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=direct_n}
T {DEGENERATION} 600 -260 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=C1 w=6e-6 l=6e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 -130 0 1 {name=l13 lab=direct_p}
C {lab_pin.sym} 600 -70 0 1 {name=l14 lab=direct_n}
T {two equal MIMs in antiparallel between the split sources; size in gm_direct_sizes.tsv} 670 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=C2 w=6e-6 l=6e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 70 0 1 {name=l15 lab=direct_n}
C {lab_pin.sym} 600 130 0 1 {name=l16 lab=direct_p}
T {Typed out by xschem/gen/gm_direct.py: edit the script, not this file} -400 -280 0 0 0.25 0.25 {}
