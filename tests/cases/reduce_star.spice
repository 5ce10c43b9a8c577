* core as drawn: four 10u fingers, one with drain and source swapped, and a shorted dummy
.subckt core a b g vdd
X0 a g vdd vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=10u l=0.2u pre_layout=0
X1 a g vdd vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=10u l=0.2u pre_layout=0
X2 a g vdd vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=10u l=0.2u pre_layout=0
X3 vdd g a vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=10u l=0.2u pre_layout=0
X4 vdd vdd vdd vdd sg13_lv_pmos ad=1p pd=2u as=0 ps=0 w=10u l=0.2u pre_layout=0
X5 a b vdd rppd l=10u w=1u b=0
Cw0 a g 2e-16
Cw1 a net_1 2e-15
Cw2 b net_1 3e-15
Cw3 net_1 0 5e-15
Cw4 a net_2 4e-15
Rfloat0 net_1 0 1e15
Rfloat1 net_2 0 1e15
.ends core
