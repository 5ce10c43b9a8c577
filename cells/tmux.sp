* tmux: 8:1 analog test multiplexer, sg13_lv transmission gates on VDD, one-hot select.
* Ports: in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 out vdd vss
*   in0..in3 TIA outputs (about 0.3 V +- 50 mV), in4 VCM, in5/in6 bias references, in7 the TIA bank's
*   PMOS gate (0.5-0.8 V); out to testbuf's input (an hv gate, no DC load).
* sel lines are VDD-domain logic; each gate makes its own complement, so an all-zero select leaves
* every gate off. The whole range 0.1 V to VDD - 0.1 V passes: NMOS below mid-rail, PMOS above.
*
* One gate. NMOS 4/0.13 and PMOS 8/0.13: on resistance 0.25-0.6 kohm at the ends of the range and at
* most 6.6 kohm mid-range (0.5-0.6 V, both devices weak) at ss, 1.08 V, -20 C: a few ns against the
* buffer's input. Off, a gate puts 9 fF of junction and overlap on its input (ac, tt and ff), under
* the 30 fF allowed on a TIA output. Bulks on the rails.
.subckt tmux_tg a y sel vdd vss
* complement of sel: a small inverter, it only drives the PMOS gate.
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
