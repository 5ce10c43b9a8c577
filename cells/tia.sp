* Figures in the comments come from schematic simulations at tt unless a corner is named.

.subckt tia_ota inp inn op on ocm ibias vcm vdd vss
* input pair
* Ten 200u/0.2u units a side in weak inversion, bodies on the tail: 96 uA a unit, gm 20.9 mS a
* side at tt, so the pair makes 35 % of the output noise (noise, tt) against 69 % at 2.5 mS.
* L = 0.2u: at L = 0.15u the pair's share did not fall.
XM1a x1 inp ts ts sg13_lv_pmos w=200u l=0.2u ng=40
XM1b x1 inp ts ts sg13_lv_pmos w=200u l=0.2u ng=40
XM1c x1 inp ts ts sg13_lv_pmos w=200u l=0.2u ng=40
XM1d x1 inp ts ts sg13_lv_pmos w=200u l=0.2u ng=40
XM1e x1 inp ts ts sg13_lv_pmos w=200u l=0.2u ng=40
XM1f x1 inp ts ts sg13_lv_pmos w=200u l=0.2u ng=40
XM1g x1 inp ts ts sg13_lv_pmos w=200u l=0.2u ng=40
XM1h x1 inp ts ts sg13_lv_pmos w=200u l=0.2u ng=40
XM1i x1 inp ts ts sg13_lv_pmos w=200u l=0.2u ng=40
XM1j x1 inp ts ts sg13_lv_pmos w=200u l=0.2u ng=40
XM2a x2 inn ts ts sg13_lv_pmos w=200u l=0.2u ng=40
XM2b x2 inn ts ts sg13_lv_pmos w=200u l=0.2u ng=40
XM2c x2 inn ts ts sg13_lv_pmos w=200u l=0.2u ng=40
XM2d x2 inn ts ts sg13_lv_pmos w=200u l=0.2u ng=40
XM2e x2 inn ts ts sg13_lv_pmos w=200u l=0.2u ng=40
XM2f x2 inn ts ts sg13_lv_pmos w=200u l=0.2u ng=40
XM2g x2 inn ts ts sg13_lv_pmos w=200u l=0.2u ng=40
XM2h x2 inn ts ts sg13_lv_pmos w=200u l=0.2u ng=40
XM2i x2 inn ts ts sg13_lv_pmos w=200u l=0.2u ng=40
XM2j x2 inn ts ts sg13_lv_pmos w=200u l=0.2u ng=40

* tail
* 13 units of 80u/1u, 4:1 each from the bank diode: 1.92 mA at tt, 1.11 mA at cold.
XMTa ts ibias vdd vdd sg13_lv_pmos w=80u l=1u ng=8
XMTb ts ibias vdd vdd sg13_lv_pmos w=80u l=1u ng=8
XMTc ts ibias vdd vdd sg13_lv_pmos w=80u l=1u ng=8
XMTd ts ibias vdd vdd sg13_lv_pmos w=80u l=1u ng=8
XMTe ts ibias vdd vdd sg13_lv_pmos w=80u l=1u ng=8
XMTf ts ibias vdd vdd sg13_lv_pmos w=80u l=1u ng=8
XMTg ts ibias vdd vdd sg13_lv_pmos w=80u l=1u ng=8
XMTh ts ibias vdd vdd sg13_lv_pmos w=80u l=1u ng=8
XMTi ts ibias vdd vdd sg13_lv_pmos w=80u l=1u ng=8
XMTj ts ibias vdd vdd sg13_lv_pmos w=80u l=1u ng=8
XMTk ts ibias vdd vdd sg13_lv_pmos w=80u l=1u ng=8
XMTl ts ibias vdd vdd sg13_lv_pmos w=80u l=1u ng=8
XMTm ts ibias vdd vdd sg13_lv_pmos w=80u l=1u ng=8

* first-stage loads
* Fixed 5 x 13u/2u (0.62 mA a side) and CMFB-steered 6 x 3.2u/0.5u (0.35 mA), Vdsat 0.16 to
* 0.33 V: load gm 6.2 mS against the pair's 20.9 mS, 7 % of the output noise (noise, tt). The
* steered units are short so that the vcmfb node's pole stays far above the CM crossover.
* Keep the steered units and their diode at 3.2u: M7 stays saturated only while vcmfb is below
* ocm + |Vtp|. At fast_hot (ff, 1.08 V, 85 C) each unit sinks 87 uA, which took vcmfb to 0.70 V
* at 1.6u; M7 went into triode and the outputs settled at 0.11 V. At 3.2u vcmfb is 0.54 V there.
XM3a x1 vnb vss vss sg13_lv_nmos w=13u l=2u ng=2
XM3b x1 vnb vss vss sg13_lv_nmos w=13u l=2u ng=2
XM3c x1 vnb vss vss sg13_lv_nmos w=13u l=2u ng=2
XM3d x1 vnb vss vss sg13_lv_nmos w=13u l=2u ng=2
XM3e x1 vnb vss vss sg13_lv_nmos w=13u l=2u ng=2
XM4a x2 vnb vss vss sg13_lv_nmos w=13u l=2u ng=2
XM4b x2 vnb vss vss sg13_lv_nmos w=13u l=2u ng=2
XM4c x2 vnb vss vss sg13_lv_nmos w=13u l=2u ng=2
XM4d x2 vnb vss vss sg13_lv_nmos w=13u l=2u ng=2
XM4e x2 vnb vss vss sg13_lv_nmos w=13u l=2u ng=2
XM3sa x1 vcmfb vss vss sg13_lv_nmos w=3.2u l=0.5u ng=2
XM3sb x1 vcmfb vss vss sg13_lv_nmos w=3.2u l=0.5u ng=2
XM3sc x1 vcmfb vss vss sg13_lv_nmos w=3.2u l=0.5u ng=2
XM3sd x1 vcmfb vss vss sg13_lv_nmos w=3.2u l=0.5u ng=2
XM3se x1 vcmfb vss vss sg13_lv_nmos w=3.2u l=0.5u ng=2
XM3sf x1 vcmfb vss vss sg13_lv_nmos w=3.2u l=0.5u ng=2
XM4sa x2 vcmfb vss vss sg13_lv_nmos w=3.2u l=0.5u ng=2
XM4sb x2 vcmfb vss vss sg13_lv_nmos w=3.2u l=0.5u ng=2
XM4sc x2 vcmfb vss vss sg13_lv_nmos w=3.2u l=0.5u ng=2
XM4sd x2 vcmfb vss vss sg13_lv_nmos w=3.2u l=0.5u ng=2
XM4se x2 vcmfb vss vss sg13_lv_nmos w=3.2u l=0.5u ng=2
XM4sf x2 vcmfb vss vss sg13_lv_nmos w=3.2u l=0.5u ng=2

* load reference
* 10u/1u from the bank line into the diode; its width centres the output CM: 10 mV below VCM
* at tt, 23 mV below at slow, 33 mV above at cold, 91 mV below at fast_hot (noise).
XMNBp vnb ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=1
XMNB vnb vnb vss vss sg13_lv_nmos w=2.16u l=2u ng=1

* second stage
* 0.51 mA, gm 7.9 mS at tt. 120u/0.3u sets x1 at 0.36 to 0.42 V over the corners: the pair
* keeps 0.28 V of Vsd and the loads stay saturated. At fast_hot x1 is 0.33 V and the fixed
* loads are just out of saturation (noise). The PMOS loads use L = 0.25u to keep the
* bank line's gate area small.
XM5 op x1 vss vss sg13_lv_nmos w=120u l=0.3u ng=20
XM6 on x2 vss vss sg13_lv_nmos w=120u l=0.3u ng=20
XML5 op ibias vdd vdd sg13_lv_pmos w=90u l=0.25u ng=18
XML6 on ibias vdd vdd sg13_lv_pmos w=90u l=0.25u ng=18

* miller compensation
* Cc 1.0 pF holds the loop gain at 10 MHz in receive loading at 7.1 (slow) to 10.8 (fast), 6.0
* at fast_hot;
* Rz 550 ohm: DM margin 63 deg or more in the three loadings (tia_loop).
XCC1 x1 z1 cap_cmim w=25.8u l=25.8u
XRZ1 z1 op vss rppd w=2u l=4u
XCC2 x2 z2 cap_cmim w=25.8u l=25.8u
XRZ2 z2 on vss rppd w=2u l=4u

* cmfb amplifier
* PMOS pair 20u/0.5u in own wells, 58 uA tails at tt with 1 kohm between them; M7 feeds the
* vcmfb diode, 6:1 to each side's steered loads; M8 feeds a matching dummy. CM margin 63 deg or
* more in the three loadings (tia_loop).
XM7 vcmfb ocm s7 s7 sg13_lv_pmos w=20u l=0.5u ng=4
XM8 d8 vcm s8 s8 sg13_lv_pmos w=20u l=0.5u ng=4
XM9a s7 ibias vdd vdd sg13_lv_pmos w=32u l=1u ng=4
XM9b s8 ibias vdd vdd sg13_lv_pmos w=32u l=1u ng=4
XRDG s7 s8 vss rppd w=1u l=3.7u
XM10 vcmfb vcmfb vss vss sg13_lv_nmos w=3.2u l=0.5u ng=2
XM11 d8 d8 vss vss sg13_lv_nmos w=3.2u l=0.5u ng=2

* common-mode recovery
* With both outputs near VDD, R_F lifts the OTA inputs and the pair turns off: a second stable
* state. The detector on ocm then pulls rdet down against the weak pull-up, and the injectors
* raise x1 and x2 until M5/M6 pull the outputs back (tia_recover 0.13 to 0.18 us). Each
* injector must outrun the fixed loads: 6u injectors against six fixed loads left the noise
* bench's operating point at slow in that state. At ocm = VCM rdet sits within 0.02 V of VDD.
XMDT rdet ocm vss vss sg13_lv_nmos w=0.5u l=4u ng=1
XMPU rdet ibias vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
XMJ1 x1 rdet vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
XMJ2 x2 rdet vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
.ends tia_ota

.subckt tia_fb bbp bbn inp inn outp outn ocm tst vdd vss
* R_B
* 61.5 ohm rppd at tt: the real part of Zin. Lower gives less noise (27 % of the output noise
* at tt) but a worse S11 at fast, where Ron and R_B are lowest.
XRBP bbp inp vss rppd w=10u l=2.1u
XRBN bbn inn vss rppd w=10u l=2.1u

* C_BB2
XCBP inp vss cap_cmim w=81.6u l=81.6u
XCBN inn vss cap_cmim w=81.6u l=81.6u

* R_F and C_F
* 1.5 kohm rppd, 3.3u x 19u = 63 um2; C_F 2.5 pF for an IF pole of 42 MHz.
XRFP inp outn vss rppd w=3.3u l=19u
XRFN inn outp vss rppd w=3.3u l=19u
XCFP inp outn cap_cmim w=40.8u l=40.8u
XCFN inn outp cap_cmim w=40.8u l=40.8u

* output cm sense
* 2 x 40 kohm with 0.3 pF across each, so the CMFB gate costs the CM loop little phase.
XRS1 outp ocm vss rppd w=1u l=154u
XRS2 outn ocm vss rppd w=1u l=154u
XCS1 outp ocm cap_cmim w=14u l=14u
XCS2 outn ocm cap_cmim w=14u l=14u

* tst gate
* 20u NMOS with a 20u PMOS; the DC noise gain with it closed is 16.3 at tt (tia_offset).
XTN bbp tst bbn vss sg13_lv_nmos w=20u l=0.13u ng=4
XTP bbp tstb bbn vdd sg13_lv_pmos w=20u l=0.13u ng=4
XIN tstb tst vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XIP tstb tst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends tia_fb

.subckt tia bbp bbn outp outn ibias vcm tst vdd vss
Xf bbp bbn inp inn outp outn ocm tst vdd vss tia_fb
Xo inp inn outp outn ocm ibias vcm vdd vss tia_ota
.ends tia
