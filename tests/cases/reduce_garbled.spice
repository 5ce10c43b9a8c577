* core as drawn, with one device line garbled in the middle
.subckt core a b g vdd
X0 a g vdd vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=10u l=0.2u pre_layout=0
X1 a g vdd vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=10u l=0.2u pre_layout=0
X2 a g vdd vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=1#.0u l=0.2u pre_layout=0
X3 a g vdd vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=10u l=0.2u pre_layout=0
X5 a b vdd rppd l=10u w=1u b=0
Cw0 a b 1e-15
.ends core
