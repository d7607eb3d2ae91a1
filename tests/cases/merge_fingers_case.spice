.subckt core a b g vdd
X0 a g b vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=4u l=0.2u pre_layout=0
X1 b g a vdd sg13_lv_pmos ad=5p pd=6u as=7p ps=8u w=4u l=0.2u pre_layout=0
X2 a g b vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=4u l=0.2u pre_layout=0
X3 a b b vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=4u l=0.2u pre_layout=0
X4 a g b vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=4u l=0.4u pre_layout=0
Cw0 a b 1.5e-16
.ends
