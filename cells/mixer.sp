* mixer: differential 4-path passive mixer, 8 sg13_lv_nmos switches with C_BB1 on each baseband node.
* Ports as in the architecture: rfp rfn lo0 lo90 lo180 lo270 bbip bbin bbqp bbqn vss.
* Switch map (I leads Q, I + jQ at +10 MHz for RF above LO):
*   RFP to BBIP on lo0, BBQN on lo90, BBIN on lo180, BBQP on lo270
*   RFN to BBIN on lo0, BBQP on lo90, BBIP on lo180, BBQN on lo270
* Bulk of every switch to vss (no triple well); sources and drains sit at VCM (about 0.3 V).
.subckt mixer rfp rfn lo0 lo90 lo180 lo270 bbip bbin bbqp bbqn vss
* W = 100 um in 20 fingers of 5 um at minimum L: Ron 13 ohm at tt (1.2 V gate, 0.3 V source) and
* about 24 ohm at ss, 1.08 V (-20 and 85 C), against 15 and 25 ohm. Gate load about 0.1 pF a switch.
XSP0   rfp lo0   bbip vss sg13_lv_nmos w=100u l=0.13u ng=20
XSP90  rfp lo90  bbqn vss sg13_lv_nmos w=100u l=0.13u ng=20
XSP180 rfp lo180 bbin vss sg13_lv_nmos w=100u l=0.13u ng=20
XSP270 rfp lo270 bbqp vss sg13_lv_nmos w=100u l=0.13u ng=20
XSN0   rfn lo0   bbin vss sg13_lv_nmos w=100u l=0.13u ng=20
XSN90  rfn lo90  bbqp vss sg13_lv_nmos w=100u l=0.13u ng=20
XSN180 rfn lo180 bbip vss sg13_lv_nmos w=100u l=0.13u ng=20
XSN270 rfn lo270 bbqn vss sg13_lv_nmos w=100u l=0.13u ng=20
* C_BB1: 10 pF (81.6 um square cap_cmim, 1.5 fF/um2) on each baseband node; it holds the sampled RF
* voltage over the 75 % of the LO period that the node's switches are off and sets the RF-side pole.
XCI_P bbip vss cap_cmim w=81.6u l=81.6u
XCI_N bbin vss cap_cmim w=81.6u l=81.6u
XCQ_P bbqp vss cap_cmim w=81.6u l=81.6u
XCQ_N bbqn vss cap_cmim w=81.6u l=81.6u
.ends mixer
