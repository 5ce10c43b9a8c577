* core as drawn with two 20u fingers where the schematic has four of 10u: the same total width
.subckt core a b g vdd
X0 a g vdd vdd sg13_lv_pmos ad=2p pd=4u as=6p ps=8u w=20u l=0.2u pre_layout=0
X1 a g vdd vdd sg13_lv_pmos ad=2p pd=4u as=6p ps=8u w=20u l=0.2u pre_layout=0
X5 a b vdd rppd l=10u w=1u b=0
Cw0 a b 1e-15
.ends core
