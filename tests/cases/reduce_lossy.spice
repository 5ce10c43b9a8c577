* core as drawn, whose one floating piece meshes into a capacitor under 1 aF
.subckt core a b g vdd
X0 a g vdd vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=10u l=0.2u pre_layout=0
X1 a g vdd vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=10u l=0.2u pre_layout=0
X2 a g vdd vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=10u l=0.2u pre_layout=0
X3 a g vdd vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=10u l=0.2u pre_layout=0
X5 a b vdd rppd l=10u w=1u b=0
Cw0 a net_1 1.5e-18
Cw1 net_1 b 1.5e-18
Cw2 a 0 1.5e-17
Rfloat0 net_1 0 1e15
.ends core
