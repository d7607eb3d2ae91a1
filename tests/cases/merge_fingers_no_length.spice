.subckt core a b g vdd
X0 a g b vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=4u pre_layout=0
.ends
