* core as drawn, with two floating pieces in a chain between a and b
.subckt core a b g vdd
X0 a g vdd vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=10u l=0.2u pre_layout=0
X1 a g vdd vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=10u l=0.2u pre_layout=0
X2 a g vdd vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=10u l=0.2u pre_layout=0
X3 a g vdd vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=10u l=0.2u pre_layout=0
X5 a b vdd rppd l=10u w=1u b=0
Cw0 a net_1 1e-15
Cw1 net_1 0 1e-15
Cw2 net_1 net_2 2e-15
Cw3 net_2 b 2e-15
Cw4 net_2 0 2e-15
Rfloat0 net_1 0 1e15
Rfloat1 net_2 0 1e15
.ends core
