* lo_gen: retimed 25 % LO generator (first cut, sizes under design)
.subckt lo_inv a y vdd vss wn=1u wp=2u ngn=1 ngp=1 lgn=0.13u lgp=0.13u
XN y a vss vss sg13_lv_nmos w={wn} l={lgn} ng={ngn}
XP y a vdd vdd sg13_lv_pmos w={wp} l={lgp} ng={ngp}
.ends lo_inv

.subckt lo_nand2 a b y vdd vss wn=1u wp=1u ngn=1 ngp=1
XNA y a n1 vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
XNB n1 b vss vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
XPA y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
XPB y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
.ends lo_nand2

.subckt lo_nor2 a b y vdd vss wn=1u wp=2u ngn=1 ngp=1
XNA y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
XNB y b vss vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
XPB y b p1 vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
XPA p1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
.ends lo_nor2

.subckt lo_tg a y en enb vdd vss wn=1u wp=1u
XN a en y vss sg13_lv_nmos w={wn} l=0.13u ng=1
XP a enb y vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends lo_tg

.subckt lo_drv clk sel lo vdd vss
XNAND clk sel n1 vdd vss lo_nand2 wn=8u wp=8u ngn=2 ngp=2
XI1 n1 n2 vdd vss lo_inv wn=7u wp=16u ngn=2 ngp=4
XI2 n2 n3 vdd vss lo_inv wn=22u wp=40u ngn=5 ngp=10
XI3 n3 lo vdd vss lo_inv wn=50u wp=130u ngn=10 ngp=26
.ends lo_drv

.subckt lo_gen clkp clkn lo_en lo0 lo90 lo180 lo270 vdd vss
* clock chains
XCP1 clkp cpb vdd vss lo_inv wn=3u wp=6u
XCP2 cpb ck vdd vss lo_inv wn=8u wp=16u ngn=2 ngp=4
XCN1 clkn cnb vdd vss lo_inv wn=3u wp=6u
XCN2 cnb ckb vdd vss lo_inv wn=8u wp=16u ngn=2 ngp=4
* enable buffer
XE1 lo_en enb0 vdd vss lo_inv wn=0.5u wp=1u
XE2 enb0 en vdd vss lo_inv wn=1u wp=2u
* master latch: transparent while ck low
XTM1 sc ma ckb ck vdd vss lo_tg wn=2u wp=3u
XIM1 ma mb vdd vss lo_inv wn=2u wp=4u
XIM2 mb mc vdd vss lo_inv wn=2u wp=4u
XTM2 mc ma ck ckb vdd vss lo_tg wn=0.5u wp=0.5u
* slave latch: transparent while ck high
XTS1 mb sa ck ckb vdd vss lo_tg wn=2u wp=3u
XIS1 sa sb vdd vss lo_inv wn=2u wp=4u
XIS2 sb sc vdd vss lo_inv wn=2u wp=4u
XTS2 sc sa ckb ck vdd vss lo_tg wn=0.5u wp=0.5u
* selects gated by lo_en: s = NOR(complement, not en)
XE3 en enb vdd vss lo_inv wn=1u wp=2u
XS0 mb enb s0 vdd vss lo_nor2 wn=2u wp=6u ngp=2
XS180 mc enb s180 vdd vss lo_nor2 wn=2u wp=6u ngp=2
XS90 sc enb s90 vdd vss lo_nor2 wn=2u wp=6u ngp=2
XS270 sb enb s270 vdd vss lo_nor2 wn=2u wp=6u ngp=2
* retiming ANDs and drivers
XD0 ck s0 lo0 vdd vss lo_drv
XD90 ckb s90 lo90 vdd vss lo_drv
XD180 ck s180 lo180 vdd vss lo_drv
XD270 ckb s270 lo270 vdd vss lo_drv
.ends lo_gen
