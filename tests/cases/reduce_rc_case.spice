* Two fingers of one device, each with its own path to the ports
.subckt core a b g vdd
X0 a__t0 g__t0 b__t0 vdd sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=4u l=0.2u pre_layout=0
X1 b__t1 g__t1 a__t1 vdd sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=4u l=0.2u pre_layout=0
Rw0 a a__t0 10
Rw1 a a__t1 10
Rw2 b__t0 b__n1 2
Rw3 b__t1 b__n1 2
Rw4 b__n1 b__n2 1
Rw5 b__n2 b 1
Rw6 g g__t0 4
Rw7 g g__t1 4
Cw0 b__n1 vdd 1e-15
.ends
