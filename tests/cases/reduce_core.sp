* schematic of the reduction cases: four 10u fingers in two units, and a resistor
.subckt core a b g vdd
XM1a a g vdd vdd sg13_lv_pmos w=20u l=0.2u ng=2
XM1b a g vdd vdd sg13_lv_pmos w=20u l=0.2u ng=2
XR a b vdd rppd w=1u l=10u
.ends core
