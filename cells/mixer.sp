.subckt mixer rfp rfn lo0 lo90 lo180 lo270 bbip bbin bbqp bbqn vss
* switches, I leading Q
* 100u/0.13u in 20 fingers: Ron 13 ohm at tt, about 24 ohm at ss and 1.08 V; 0.1 pF of gate each
XSP0   rfp lo0   bbip vss sg13_lv_nmos w=100u l=0.13u ng=20
XSP90  rfp lo90  bbqn vss sg13_lv_nmos w=100u l=0.13u ng=20
XSP180 rfp lo180 bbin vss sg13_lv_nmos w=100u l=0.13u ng=20
XSP270 rfp lo270 bbqp vss sg13_lv_nmos w=100u l=0.13u ng=20
XSN0   rfn lo0   bbin vss sg13_lv_nmos w=100u l=0.13u ng=20
XSN90  rfn lo90  bbqp vss sg13_lv_nmos w=100u l=0.13u ng=20
XSN180 rfn lo180 bbip vss sg13_lv_nmos w=100u l=0.13u ng=20
XSN270 rfn lo270 bbqn vss sg13_lv_nmos w=100u l=0.13u ng=20

* C_BB1
* 10 pF (81.6 um square): holds the sampled voltage while the node's switches are off
XCI_P bbip vss cap_cmim w=81.6u l=81.6u
XCI_N bbin vss cap_cmim w=81.6u l=81.6u
XCQ_P bbqp vss cap_cmim w=81.6u l=81.6u
XCQ_N bbqn vss cap_cmim w=81.6u l=81.6u
.ends mixer
