* tia: fully differential transimpedance amplifier for one baseband path (I or Q) of the mixer.
* Ports (architecture.md): bbp bbn outp outn ibias vcm tst vdd vss
*   bbp, bbn  baseband nodes of the mixer (C_BB1 sits there)
*   ibias     gate line of the PMOS mirror bank in tia_core (tails, second-stage and CMFB currents)
*   vcm       common-mode reference from bias (about 0.3 V); inputs and outputs sit there
*   tst       high closes a transmission gate between bbp and bbn (self-test: the offset reading)
* Two halves so that a bench can open the loop between the OTA output and the feedback network:
*   tia_ota  the PMOS-input two-stage Miller OTA with nulling resistor, CMFB amplifier and the
*            common-mode recovery clamp
*   tia_fb   R_B, C_BB2, R_F || C_F, the output common-mode sense and the tst gate
* tia joins them. Inner probe nodes of an instance X: X.inp, X.inn (OTA inputs), X.ocm (sensed output
* CM), X.xo.x1, X.xo.x2 (first-stage outputs), X.xo.vcmfb, X.xo.rdet (recovery detector), X.xo.ts.

* ---------------------------------------------------------------------------------------------------
.subckt tia_ota inp inn op on ocm ibias vcm vdd vss
* Input pair: PMOS, 200u/0.4u a side (80 um2 >= 20 um2) as 4 units of 50u, each in a well tied to
* the tail so the body effect costs no headroom (Vsg about 0.43 V at 154 uA, tail Vds >= 0.2 V at
* 1.08 V, cold). Weak inversion, gm 2.5 mS a side: the pair sets the OTA noise (about 70 % of the
* path's output noise) and with Cc the GBW. Four draws a side average the dl mismatch of L = 0.4u.
XM1a x1 inp ts ts sg13_lv_pmos w=50u l=0.4u ng=10
XM1b x1 inp ts ts sg13_lv_pmos w=50u l=0.4u ng=10
XM1c x1 inp ts ts sg13_lv_pmos w=50u l=0.4u ng=10
XM1d x1 inp ts ts sg13_lv_pmos w=50u l=0.4u ng=10
XM2a x2 inn ts ts sg13_lv_pmos w=50u l=0.4u ng=10
XM2b x2 inn ts ts sg13_lv_pmos w=50u l=0.4u ng=10
XM2c x2 inn ts ts sg13_lv_pmos w=50u l=0.4u ng=10
XM2d x2 inn ts ts sg13_lv_pmos w=50u l=0.4u ng=10
* Tail: 308 uA, 4 units of 80u/1u mirrored 8:1 from the 40u/1u bank diode; 320 um2 at L = 1u and
* four draws give an I/Q tail ratio sigma of 0.32 % (30 samples; GBW follows it); Vdsat 0.13-0.17 V.
XMTa ts ibias vdd vdd sg13_lv_pmos w=80u l=1u ng=8
XMTb ts ibias vdd vdd sg13_lv_pmos w=80u l=1u ng=8
XMTc ts ibias vdd vdd sg13_lv_pmos w=80u l=1u ng=8
XMTd ts ibias vdd vdd sg13_lv_pmos w=80u l=1u ng=8
* First-stage loads, split: a fixed 92 uA (16u/4u, 64 um2, gm 0.5 mS: a small offset and noise
* share) and a CMFB-steered 62 uA (3.2u/1u: short, so the vcmfb node pole sits far above the CM
* crossover), so the CM loop gain is about 40 % of what a whole-load CMFB would give.
XM3a x1 vnb vss vss sg13_lv_nmos w=16u l=4u ng=4
XM4a x2 vnb vss vss sg13_lv_nmos w=16u l=4u ng=4
XM3b x1 vcmfb vss vss sg13_lv_nmos w=3.2u l=1u ng=1
XM4b x2 vcmfb vss vss sg13_lv_nmos w=3.2u l=1u ng=1
* Fixed-load reference: 11u/1u PMOS (about 11 uA) into a 2u/4u diode, 8:1 to the 16u/4u loads.
XMNBp vnb ibias vdd vdd sg13_lv_pmos w=11u l=1u ng=2
XMNB  vnb vnb vss vss sg13_lv_nmos w=2u l=4u ng=1
* Second stage: NMOS common source 60u/0.2u at 0.72 mA (gm about 8.5 mS: the output pole against
* about 3 pF: 0.53 pF load, C_F into C_BB2, the CM sense caps); Vdsat 0.17 V under Vds = VCM.
* PMOS current-source load 260u/0.25u from the bank line: L = 0.25u keeps the gate area on that line
* small, so the bank settles fast at power-up (start-up).
XM5 op x1 vss vss sg13_lv_nmos w=60u l=0.2u ng=12
XM6 on x2 vss vss sg13_lv_nmos w=60u l=0.2u ng=12
XML5 op ibias vdd vdd sg13_lv_pmos w=260u l=0.25u ng=52
XML6 on ibias vdd vdd sg13_lv_pmos w=260u l=0.25u ng=52
* Miller compensation: Cc 0.24 pF (12.7u square); the OTA's DM GBW, read from A(10 MHz) with its
* real load, is 1.15 GHz at tt (0.79 cold, 1.34 fast): what the receive loading (feedback factor
* about 0.075 at 10 MHz) needs for a loop gain >= 7 at 10 MHz. Rz 2.4 kohm (1u x 9u rppd) takes the
* Cc zero into the left half plane near the output pole: PM 82-95 deg DM across the loadings.
XCC1 x1 z1 cap_cmim w=12.7u l=12.7u
XRZ1 z1 op vss rppd w=1u l=9u
XCC2 x2 z2 cap_cmim w=12.7u l=12.7u
XRZ2 z2 on vss rppd w=1u l=9u
* CMFB amplifier: PMOS pair 20u/0.5u (own wells, gates at 0.3 V need the low Vsg), split 62 uA
* tails (64u/1u) with a 2 kohm source resistor between them: no DC drop in the headroom, Gm about
* 0.18 mS; CM crossover about 60 MHz, PM about 75 deg. M7 (sensed CM) feeds the vcmfb diode that
* steers the 3.2u/1u loads 1:1; M8 (vcm) feeds a matching dummy diode.
XM7 vcmfb ocm s7 s7 sg13_lv_pmos w=20u l=0.5u ng=4
XM8 d8 vcm s8 s8 sg13_lv_pmos w=20u l=0.5u ng=4
XM9a s7 ibias vdd vdd sg13_lv_pmos w=64u l=1u ng=8
XM9b s8 ibias vdd vdd sg13_lv_pmos w=64u l=1u ng=8
XRDG s7 s8 vss rppd w=1u l=7.6u
XM10 vcmfb vcmfb vss vss sg13_lv_nmos w=3.2u l=1u ng=1
XM11 d8 d8 vss vss sg13_lv_nmos w=3.2u l=1u ng=1
* Common-mode recovery: with both outputs near VDD, R_F takes the OTA inputs up and turns the pair
* off, and no other path brings the outputs down (a second stable state: shown by tia_recover with
* the detector's gate grounded). The detector (0.5u/4u NMOS on ocm) then pulls rdet down against a
* pull-up of at most 1 uA (1u/1u from the bank line) and the two 2u/0.13u injectors raise x1 and
* x2, so M5/M6 pull the outputs back down; they let go as ocm falls through about 0.5 V. At
* ocm = VCM the detector is off (rdet within 0.04 V of VDD at ff, 85 C, 1.08 V) and the injectors
* sit at Vgs = 0.
XMDT rdet ocm vss vss sg13_lv_nmos w=0.5u l=4u ng=1
XMPU rdet ibias vdd vdd sg13_lv_pmos w=1u l=1u ng=1
XMJ1 x1 rdet vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMJ2 x2 rdet vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends tia_ota

* ---------------------------------------------------------------------------------------------------
.subckt tia_fb bbp bbn inp inn outp outn ocm tst vdd vss
* R_B: 100 ohm rppd (10u x 3.6u, contacts included) from each BB node to the OTA input: the real
* part of Zin, and a larger feedback factor in receive.
XRBP bbp inp vss rppd w=10u l=3.6u
XRBN bbn inn vss rppd w=10u l=3.6u
* C_BB2: 10 pF cap_cmim (81.6 um square) at each OTA input.
XCBP inp vss cap_cmim w=81.6u l=81.6u
XCBN inn vss cap_cmim w=81.6u l=81.6u
* R_F: 1.5 kohm rppd, 3.3u x 19u = 63 um2 (>= 60 um2, 1.5 % rsh sigma scaled down by area).
* C_F: 2.5 pF (40.8 um square): IF pole 1/(2 pi R_F C_F) = 42 MHz.
XRFP inp outn vss rppd w=3.3u l=19u
XRFN inn outp vss rppd w=3.3u l=19u
XCFP inp outn cap_cmim w=40.8u l=40.8u
XCFN inn outp cap_cmim w=40.8u l=40.8u
* Output CM sense: 2 x 40 kohm (negligible load against R_F) with 0.29 pF across each, so the CMFB
* gate's capacitance costs the CM loop little phase.
XRS1 outp ocm vss rppd w=1u l=154u
XRS2 outn ocm vss rppd w=1u l=154u
XCS1 outp ocm cap_cmim w=14u l=14u
XCS2 outn ocm cap_cmim w=14u l=14u
* tst gate: 20u NMOS with a 20u PMOS (about 70 ohm at 0.3 V; noise gain 11.9 with it); complement
* from a small inverter. Off, it adds about 40 fF to the BB nodes.
XTN bbp tst bbn vss sg13_lv_nmos w=20u l=0.13u ng=4
XTP bbp tstb bbn vdd sg13_lv_pmos w=20u l=0.13u ng=4
XIN tstb tst vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XIP tstb tst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends tia_fb

* ---------------------------------------------------------------------------------------------------
.subckt tia bbp bbn outp outn ibias vcm tst vdd vss
Xf bbp bbn inp inn outp outn ocm tst vdd vss tia_fb
Xo inp inn outp outn ocm ibias vcm vdd vss tia_ota
.ends tia
