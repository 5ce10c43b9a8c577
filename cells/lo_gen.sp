* lo_gen: retimed 25 % LO generator, 2 GHz differential clock in, four 1 GHz 25 % phases out.
* Ports: clkp clkn lo_en lo0 lo90 lo180 lo270 vdd vss
*
* Every LO edge comes from the 2 GHz clock. lo0 and lo180 are CLK high times (ck, from the CLKP chain),
* lo90 and lo270 CLKB high times (ckb, from the CLKN chain); a static master-slave /2 only selects which
* pulse passes: lo0 = ck.M, lo180 = ck.!M, lo90 = ckb.S, lo270 = ckb.!S. M (master, transparent while ck is
* low) changes just after ck falls; S (slave) just after ck rises; each select is ANDed with lo_en.
* The CLKP and CLKN chains are identical and cross-coupled by weak inverters at both stages, so that both
* polarities switch at the crossing of CLKP and CLKN: skew between the pins moves the I and Q pulses about
* a tenth as much as it would through separate chains.
*
* Defined start: the divider's master storage node is xNAME.ma (NAME the instance); a deck sets it with
* .ic v(xlo.ma)=0, since a failed operating point leaves the latches metastable.
* Probe nodes: ck, ckb (retiming clocks), dpb, dnb (divider clocks), mc, mb, sb, sc (M, !M, S, !S),
* s0, s90, s180, s270 (selects at the AND inputs), xd0.n3 (driver input of lo0).
*
* Mismatch: the kit draws L (sigma 2 nm) and W (4 nm) once a device, whatever its width, so a 0.13 um
* device carries about 1.5 % of drive error at any W. Every device that times an LO edge is therefore
* drawn as four unit devices (lo_inv4, lo_and_nand), which halves that term; with Vt and beta mismatch this
* gives phase sigma 0.47 deg and gain sigma 0.05 dB in 30 samples (budgets 0.667 deg, 0.1 dB).
*
* Non-overlap: rise and fall paths of each driver are balanced so the pulses are about 246 ps wide at
* VDD/2 (tt); the gap then comes from the edges crossing the switch threshold (VCM + Vth, about 0.7 V).
*
* Power tally at tt (1.2 V, C V^2 f; C from the kit's gate charge, about 1.1 fF/um of gate, and
* about 0.55 fF/um of drain):
*   LO lines, 4 x 1 GHz: switch gates 221 fF (2 x 100 um, measured charge) + wire 30 fF
*                        + INV3 drain 150 fF = 0.40 pF each                      2.30 mW
*   driver input n3, 4 x 1 GHz: INV3 gate 276 um + INV2 drain = 0.38 pF each     2.19 mW
*   driver n2 and n1, 4 x 1 GHz: 0.12 + 0.045 pF each                             0.95 mW
*   ck, ckb, 2 x 2 GHz: two AND clock inputs, drains, cross-couplers = 92 fF each 0.53 mW
*   cpb, cnb, 2 x 2 GHz: second stage gate, cross-couplers, drain = 60 fF each    0.35 mW
*   divider clocks dpb, dnb, 2 x 2 GHz: 16 fF each                                0.09 mW
*   latch and select nodes, 10 x 1 GHz: about 20 fF each                          0.29 mW
*   switched capacitance                                                          6.7 mW
*   short-circuit current in the drivers and the cross-coupled pairs (the rest
*   of the 9.7 mW measured by lo_mc at tt)                                        3.0 mW
*   total at tt, with the switch load                                             9.7 mW (budget 11)

* Inverter, one device a side (divider, enable, divider clocks: no LO edge passes through them).
.subckt lo_inv a y vdd vss wn=1u wp=2u ngn=1 ngp=1
XN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
XP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
.ends lo_inv

* Inverter on an LO edge path: wn, wp are totals, drawn as four unit devices a side (ngn, ngp fingers a
* unit) so that the kit's per-device L and W draws average over four.
.subckt lo_inv4 a y vdd vss wn=4u wp=8u ngn=1 ngp=1
XN1 y a vss vss sg13_lv_nmos w={wn/4} l=0.13u ng={ngn}
XN2 y a vss vss sg13_lv_nmos w={wn/4} l=0.13u ng={ngn}
XN3 y a vss vss sg13_lv_nmos w={wn/4} l=0.13u ng={ngn}
XN4 y a vss vss sg13_lv_nmos w={wn/4} l=0.13u ng={ngn}
XP1 y a vdd vdd sg13_lv_pmos w={wp/4} l=0.13u ng={ngp}
XP2 y a vdd vdd sg13_lv_pmos w={wp/4} l=0.13u ng={ngp}
XP3 y a vdd vdd sg13_lv_pmos w={wp/4} l=0.13u ng={ngp}
XP4 y a vdd vdd sg13_lv_pmos w={wp/4} l=0.13u ng={ngp}
.ends lo_inv4

* Retiming NAND: a = clock (top of the stack, next to the output, so the pulse starts on the clock), b =
* select (bottom, static during the pulse). The clock devices and the stack time the edges: four units
* each. The select's pull-up only conducts between pulses, so it is a small single device (wpb).
.subckt lo_and_nand a b y vdd vss wn=4u wp=4u wpb=1u ngn=1 ngp=1
XNA1 y a n1 vss sg13_lv_nmos w={wn/4} l=0.13u ng={ngn}
XNA2 y a n1 vss sg13_lv_nmos w={wn/4} l=0.13u ng={ngn}
XNA3 y a n1 vss sg13_lv_nmos w={wn/4} l=0.13u ng={ngn}
XNA4 y a n1 vss sg13_lv_nmos w={wn/4} l=0.13u ng={ngn}
XNB1 n1 b vss vss sg13_lv_nmos w={wn/4} l=0.13u ng={ngn}
XNB2 n1 b vss vss sg13_lv_nmos w={wn/4} l=0.13u ng={ngn}
XNB3 n1 b vss vss sg13_lv_nmos w={wn/4} l=0.13u ng={ngn}
XNB4 n1 b vss vss sg13_lv_nmos w={wn/4} l=0.13u ng={ngn}
XPA1 y a vdd vdd sg13_lv_pmos w={wp/4} l=0.13u ng={ngp}
XPA2 y a vdd vdd sg13_lv_pmos w={wp/4} l=0.13u ng={ngp}
XPA3 y a vdd vdd sg13_lv_pmos w={wp/4} l=0.13u ng={ngp}
XPA4 y a vdd vdd sg13_lv_pmos w={wp/4} l=0.13u ng={ngp}
XPB y b vdd vdd sg13_lv_pmos w={wpb} l=0.13u ng=1
.ends lo_and_nand

* NOR2 for the lo_en gating of the selects (one gate instead of NAND + inverter keeps the select path
* short at slow). b = not lo_en.
.subckt lo_nor2 a b y vdd vss wn=1u wp=2u ngn=1 ngp=1
XNA y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
XNB y b vss vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
XPB y b p1 vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
XPA p1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
.ends lo_nor2

* Transmission gate: nmos gate en, pmos gate enb.
.subckt lo_tg a y en enb vdd vss wn=1u wp=1u
XN a en y vss sg13_lv_nmos w={wn} l=0.13u ng=1
XP a enb y vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends lo_tg

* One LO phase: retiming AND (NAND + three inverters) and tapered driver into two switch gates (221 fF)
* and 30 fF of wire. Fan-out about 2.8 a stage. INV3 pmos 200 um for a 30 ps 10-90 % rise at tt; the
* n/p ratios of INV1 and INV3 set the rise path (stack, INV1 p, INV2 n, INV3 p) against the fall path
* (NAND p, INV1 n, INV2 p, INV3 n): pulses 245 ps at VDD/2, so 3-10 ps of gap at 0.7 V at fast and tt.
.subckt lo_drv clk sel lo vdd vss
* 10/14 um: drives INV1 (26 um) at fan-out 2.5; 4-unit stack for 2 nm L draws; select pull-up 2 um
XNAND clk sel n1 vdd vss lo_and_nand wn=10u wp=14u wpb=2u ngn=1 ngp=1
* 10/16 um: fan-out 3.4 into INV2; this ratio trims the pulse width (1 um of wn moves it about 5 ps)
XI1 n1 n2 vdd vss lo_inv4 wn=10u wp=16u ngn=1 ngp=1
* 32/56 um: fan-out 3.1 into INV3
XI2 n2 n3 vdd vss lo_inv4 wn=32u wp=56u ngn=2 ngp=4
* 76/200 um: 30 ps edges into 0.25 pF plus its own drain; nmos sized with INV1 for the width
XI3 n3 lo vdd vss lo_inv4 wn=76u wp=200u ngn=4 ngp=12
.ends lo_drv

.subckt lo_gen clkp clkn lo_en lo0 lo90 lo180 lo270 vdd vss
* Clock chains, identical: pin (50 ohm source) -> cpb/cnb -> ck/ckb. 4/8 um input: 15 fF on the pin
* (0.75 ps behind 50 ohm); 8/16 um second stage drives two AND clock inputs (48 um) and the cross-couplers.
XCP1 clkp cpb vdd vss lo_inv4 wn=4u wp=8u
XCP2 cpb ck vdd vss lo_inv4 wn=8u wp=16u
XCN1 clkn cnb vdd vss lo_inv4 wn=4u wp=8u
XCN2 cnb ckb vdd vss lo_inv4 wn=8u wp=16u
* Cross-couplers at half the strength of the stage they join: skew sensitivity 0.36 -> about 0.04 deg/ps
* (lo_skew); at 3/4 strength it falls to 0.01 deg/ps, but the pair then starts to hold its state.
XKP1 cnb cpb vdd vss lo_inv4 wn=2u wp=4u
XKN1 cpb cnb vdd vss lo_inv4 wn=2u wp=4u
XKP2 ckb ck vdd vss lo_inv4 wn=4u wp=8u
XKN2 ck ckb vdd vss lo_inv4 wn=4u wp=8u
* Divider clocks: one inverter from each pin, apart from ck/ckb. Clocked from ck/ckb, the latches' state-
* dependent gate charge kicked ck by a period-2 pattern (lo0 and lo180 widths 12 ps apart at slow).
XDP clkp dpb vdd vss lo_inv wn=3u wp=6u
XDN clkn dnb vdd vss lo_inv wn=3u wp=6u
* lo_en buffer (arrives through 1 kohm with 100 ps edges; asynchronous, so its first or last pulse may be
* a runt; lo_en low holds every select low, hence all four phases low)
XE1 lo_en enb0 vdd vss lo_inv wn=0.5u wp=1u
XE2 enb0 en vdd vss lo_inv wn=1u wp=2u
XE3 en enb vdd vss lo_inv wn=1u wp=2u
* Master latch, transparent while ck is low (dpb high): ma = !S; mb = !M, mc = M.
* 3/4 um pass gate and 4/8 um inverters: select settled 80 ps before the clock edge at slow.
* Feedback gate 1/1 um: only holds the node while the latch is opaque.
XTM1 sc ma dpb dnb vdd vss lo_tg wn=3u wp=4u
XIM1 ma mb vdd vss lo_inv wn=4u wp=8u ngp=2
XIM2 mb mc vdd vss lo_inv wn=4u wp=8u ngp=2
XTM2 mc ma dnb dpb vdd vss lo_tg wn=1u wp=1u
* Slave latch, transparent while ck is high (dnb high): sa = !M; sb = S, sc = !S (fed back to the master).
XTS1 mb sa dnb dpb vdd vss lo_tg wn=3u wp=4u
XIS1 sa sb vdd vss lo_inv wn=4u wp=8u ngp=2
XIS2 sb sc vdd vss lo_inv wn=4u wp=8u ngp=2
XTS2 sc sa dpb dnb vdd vss lo_tg wn=1u wp=1u
* Selects: s = NOR(complement, !en) = select AND lo_en. 3/12 um: drives the AND's select stack (10 um)
XS0 mb enb s0 vdd vss lo_nor2 wn=3u wp=12u ngp=3
XS180 mc enb s180 vdd vss lo_nor2 wn=3u wp=12u ngp=3
XS90 sc enb s90 vdd vss lo_nor2 wn=3u wp=12u ngp=3
XS270 sb enb s270 vdd vss lo_nor2 wn=3u wp=12u ngp=3
* Retiming ANDs and drivers, one a phase
XD0 ck s0 lo0 vdd vss lo_drv
XD90 ckb s90 lo90 vdd vss lo_drv
XD180 ck s180 lo180 vdd vss lo_drv
XD270 ckb s270 lo270 vdd vss lo_drv
.ends lo_gen
