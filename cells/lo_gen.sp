* Power tally at tt (1.2 V, C V^2 f; about 1.1 fF/um of gate and 0.55 fF/um of drain):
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

* inverter off the LO edge paths
.subckt lo_inv a y vdd vss wn=1u wp=2u ngn=1 ngp=1
XN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
XP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
.ends lo_inv

* Inverter on an LO edge path, as four units a side: the kit draws L and W offsets once a device
* whatever its size, so four draws average them (phase sigma 0.31 deg in lo_mc, 30 samples, tt).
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

* Retiming NAND, clock a at the top of the stack so that the pulse starts on the clock. The select b
* is static during the pulse, so its pull-up is one small device.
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

* select gating, b = not lo_en
.subckt lo_nor2 a b y vdd vss wn=1u wp=2u ngn=1 ngp=1
XNA y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
XNB y b vss vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
XPB y b p1 vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
XPA p1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
.ends lo_nor2

* transmission gate
.subckt lo_tg a y en enb vdd vss wn=1u wp=1u
XN a en y vss sg13_lv_nmos w={wn} l=0.13u ng=1
XP a enb y vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends lo_tg

* One LO phase: retiming NAND and a tapered driver into two switch gates and wire, fan-out about 2.8.
* The n/p ratios of INV1 and INV3 balance the rise path against the fall path for 245 ps pulses at VDD/2.
.subckt lo_drv clk sel lo vdd vss
* 10/14 um: fan-out 2.5 into INV1
XNAND clk sel n1 vdd vss lo_and_nand wn=10u wp=14u wpb=2u ngn=1 ngp=1
* 10/16 um: fan-out 3.4; 1 um of wn moves the pulse width about 5 ps
XI1 n1 n2 vdd vss lo_inv4 wn=10u wp=16u ngn=1 ngp=1
* 32/56 um: fan-out 3.1
XI2 n2 n3 vdd vss lo_inv4 wn=32u wp=56u ngn=2 ngp=4
* 76/200 um: 30 ps edges into 0.25 pF and its own drain
XI3 n3 lo vdd vss lo_inv4 wn=76u wp=200u ngn=4 ngp=12
.ends lo_drv

.subckt lo_gen clkp clkn lo_en lo0 lo90 lo180 lo270 vdd vss
* clock chains, identical
* 4/8 um: 15 fF on the pin, 0.75 ps behind 50 ohm; 8/16 um drives two AND clock inputs and the couplers
XCP1 clkp cpb vdd vss lo_inv4 wn=4u wp=8u
XCP2 cpb ck vdd vss lo_inv4 wn=8u wp=16u
XCN1 clkn cnb vdd vss lo_inv4 wn=4u wp=8u
XCN2 cnb ckb vdd vss lo_inv4 wn=8u wp=16u
* Cross-couplers at half the strength of the stage they join, so that every edge follows the crossing
* of CLKP and CLKN (lo_skew: 0.04 deg/ps, against 0.36 without). At 3/4 strength the pair starts to
* hold its state.
XKP1 cnb cpb vdd vss lo_inv4 wn=2u wp=4u
XKN1 cpb cnb vdd vss lo_inv4 wn=2u wp=4u
XKP2 ckb ck vdd vss lo_inv4 wn=4u wp=8u
XKN2 ck ckb vdd vss lo_inv4 wn=4u wp=8u
* Divider clocks come from the pins, apart from ck and ckb: the latches' state-dependent gate charge on
* ck made lo0 and lo180 12 ps apart at slow.
XDP clkp dpb vdd vss lo_inv wn=3u wp=6u
XDN clkn dnb vdd vss lo_inv wn=3u wp=6u
* lo_en buffer
* lo_en is asynchronous, so the first or last pulse after it changes may be a runt
XE1 lo_en enb0 vdd vss lo_inv wn=0.5u wp=1u
XE2 enb0 en vdd vss lo_inv wn=1u wp=2u
XE3 en enb vdd vss lo_inv wn=1u wp=2u
* master latch, transparent while ck is low
* 3/4 um pass gate and 4/8 um inverters: select settled 80 ps before the clock edge at slow
* The start state is set on xNAME.ma (.ic v(xlo.ma)=0): a failed operating point leaves it metastable.
XTM1 sc ma dpb dnb vdd vss lo_tg wn=3u wp=4u
XIM1 ma mb vdd vss lo_inv wn=4u wp=8u ngp=2
XIM2 mb mc vdd vss lo_inv wn=4u wp=8u ngp=2
XTM2 mc ma dnb dpb vdd vss lo_tg wn=1u wp=1u
* slave latch, transparent while ck is high
XTS1 mb sa dnb dpb vdd vss lo_tg wn=3u wp=4u
XIS1 sa sb vdd vss lo_inv wn=4u wp=8u ngp=2
XIS2 sb sc vdd vss lo_inv wn=4u wp=8u ngp=2
XTS2 sc sa dpb dnb vdd vss lo_tg wn=1u wp=1u
* selects gated by lo_en
* 3/12 um: drives the NAND's 10 um select stack
XS0 mb enb s0 vdd vss lo_nor2 wn=3u wp=12u ngp=3
XS180 mc enb s180 vdd vss lo_nor2 wn=3u wp=12u ngp=3
XS90 sc enb s90 vdd vss lo_nor2 wn=3u wp=12u ngp=3
XS270 sb enb s270 vdd vss lo_nor2 wn=3u wp=12u ngp=3
* retiming and drivers
XD0 ck s0 lo0 vdd vss lo_drv
XD90 ckb s90 lo90 vdd vss lo_drv
XD180 ck s180 lo180 vdd vss lo_drv
XD270 ckb s270 lo270 vdd vss lo_drv
.ends lo_gen
