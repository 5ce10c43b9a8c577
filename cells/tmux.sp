* One gate. Each makes its own complement, so an all-zero select leaves every gate off. NMOS 4/0.13 and
* PMOS 8/0.13 pass 0.1 V to VDD - 0.1 V: at most 6.6 kohm mid-range at ss, 1.08 V, -20 C, and 9 fF of
* off capacitance on the input.
.subckt tmux_tg a y sel vdd vss
XINV_P selb sel vdd vdd sg13_lv_pmos w=1u l=0.13u
XINV_N selb sel vss vss sg13_lv_nmos w=0.5u l=0.13u
XTG_N  a sel  y vss sg13_lv_nmos w=4u l=0.13u
XTG_P  a selb y vdd sg13_lv_pmos w=8u l=0.13u
.ends tmux_tg

.subckt tmux in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 out vdd vss
XG0 in0 out sel0 vdd vss tmux_tg
XG1 in1 out sel1 vdd vss tmux_tg
XG2 in2 out sel2 vdd vss tmux_tg
XG3 in3 out sel3 vdd vss tmux_tg
XG4 in4 out sel4 vdd vss tmux_tg
XG5 in5 out sel5 vdd vss tmux_tg
XG6 in6 out sel6 vdd vss tmux_tg
XG7 in7 out sel7 vdd vss tmux_tg
.ends tmux
