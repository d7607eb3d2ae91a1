.subckt core tank_p tank_n src tail
X0 tank_p tank_n src tail sg13_lv_pmos ad=1p pd=2u as=2p ps=3u w=5u l=0.25u pre_layout=0 rfmode=1
X1 src tank_n tank_p tail sg13_lv_pmos ad=3p pd=4u as=4p ps=5u w=5u l=0.25u pre_layout=0 rfmode=1
X2 tank_p tank_n src tail sg13_lv_pmos ad=1p pd=2u as=2p ps=3u w=10u ng=2 l=0.25u pre_layout=0 rfmode=1
X3 tank_p tank_n src tail sg13_lv_pmos ad=1p pd=2u as=2p ps=3u w=5u l=0.25u pre_layout=0
X4 src tank_n tank_p tail sg13_lv_pmos ad=1p pd=2u as=2p ps=3u w=5u l=0.25u pre_layout=0
Cw0 tank_p tank_n 2e-16
.ends
