* testbuf: unity-gain test buffer on VDDIO, sg13_hv throughout (lv only in the VDD-side inverter of the
* level shifter). PMOS-input folded cascode with a floating class-AB control (Monticelli / Hogervorst
* type) driving a common-source push-pull output; Miller compensation from out to both output gates.
* testbuf_amp is the open-loop amplifier (inp, inn); testbuf closes it as a follower.
* Ports of testbuf: in out buf_en ib_buf vddio vdd vss.
*   in      buffer input (0.1 V to VDD - 0.1 V), a gate only: the mux sees no current
*   out     to the tester, 20 pF || 10 kohm; high impedance when buf_en is low
*   buf_en  VDD-domain enable, level-shifted to VDDIO inside
*   ib_buf  bias current (about 5 uA) that the bias block sinks from this pin through an hv NMOS;
*           it is cut from the buffer when buf_en is low, so VDDIO then carries leakage only
* Currents (buf_en high, tt, uA): reference 5, tail 20, top sources 2 x 5 (folded sinks 2 x 15), bias
* branches 15 + 5 + 5 + 3 x 2.5, output quiescent about 100: VDDIO carries 193 uA (0.64 mW) with the
* output at 0.6 V into 10 kohm, 60 uA of it the load's.
* Off (buf_en low): every bias line is pulled to the rail that cuts its current, both output gates
* to the rail that turns the output devices off; the input pair and the class-AB loop draw nothing.
* The inner nodes this leaves with no device on are parked at the rail nearest their operating point
* (tail at vss), so the receiver's operating point has no floating node; VDDIO off 3 nA at ff, 85 C,
* 3.6 V.
.subckt testbuf_amp inp inn out buf_en ib_buf vddio vdd vss

* ---- Level shifter: buf_en (VDD) to en_h / enb_h (VDDIO), no static current.
* lv inverter makes the complement in the VDD domain.
XLI_P  enl_b buf_en vdd vdd sg13_lv_pmos w=1u l=0.13u
XLI_N  enl_b buf_en vss vss sg13_lv_nmos w=0.5u l=0.13u
* hv NMOS pull-downs, wide and short: they must overpower the weak cross-coupled PMOS with only
* 1.08 V of gate drive at ss, -20 C (hv Vth about 0.6 V).
XLS_NA xa buf_en vss vss sg13_hv_nmos w=4u l=0.45u ng=2
XLS_NB xb enl_b  vss vss sg13_hv_nmos w=4u l=0.45u ng=2
* cross-coupled hv PMOS, long and narrow so that the NMOS wins.
XLS_PA xa xb vddio vddio sg13_hv_pmos w=0.5u l=2u
XLS_PB xb xa vddio vddio sg13_hv_pmos w=0.5u l=2u
* xb is high when enabled. Two hv inverters give clean rail levels: enb_h = not xb, en_h = not enb_h.
XLB1_P enb_h xb vddio vddio sg13_hv_pmos w=1u l=0.45u
XLB1_N enb_h xb vss   vss   sg13_hv_nmos w=0.5u l=0.45u
XLB2_P en_h enb_h vddio vddio sg13_hv_pmos w=1u l=0.45u
XLB2_N en_h enb_h vss   vss   sg13_hv_nmos w=0.5u l=0.45u

* ---- Bias. ib_buf into a PMOS diode; small PMOS units (W/L = 2.5/2 at 2.5 uA) on this line so that
* it settles in tens of ns on waking: these currents set only absolute levels, not the offset.
* The diode (2 units, 5 uA) reaches the pin through an hv PMOS switch that opens when off.
XBD    vbp   vbp   vddio vddio sg13_hv_pmos w=2.5u l=2u
XBD2   vbp   vbp   vddio vddio sg13_hv_pmos w=2.5u l=2u
XBSW   vbp   enb_h ib_buf vddio sg13_hv_pmos w=2u l=0.45u
* wide-swing bias of the folded sinks: 6 units (15 uA) into a replica of sink + cascode, so that the
* replica sink sits at the same drain voltage as the real ones (systematic offset).
XB11   nbx   vbp   vddio vddio sg13_hv_pmos w=2.5u l=2u
XB12   nbx   vbp   vddio vddio sg13_hv_pmos w=2.5u l=2u
XB13   nbx   vbp   vddio vddio sg13_hv_pmos w=2.5u l=2u
XB14   nbx   vbp   vddio vddio sg13_hv_pmos w=2.5u l=2u
XB15   nbx   vbp   vddio vddio sg13_hv_pmos w=2.5u l=2u
XB16   nbx   vbp   vddio vddio sg13_hv_pmos w=2.5u l=2u
XBNC   nbx   vcn   fbx   vss   sg13_hv_nmos w=20u l=2u ng=2
XBNS   fbx   nbx   vss   vss   sg13_hv_nmos w=28u l=14u ng=2
* vcn: 1 unit (2.5 uA) into a narrow NMOS diode; vcn = f + Vgs(cascode) with f about 0.3 V.
XB2    vcn   vbp   vddio vddio sg13_hv_pmos w=2.5u l=2u
XBCN   vcn   vcn   vss   vss   sg13_hv_nmos w=1.5u l=8u
* vabn: 1 unit (2.5 uA) into two stacked NMOS diodes, a 1/40 replica of the output NMOS and a copy
* of the floating NMOS: the translinear loop sets the output quiescent current to 40 x 2.5 = 100 uA.
XB3    vabn  vbp   vddio vddio sg13_hv_pmos w=2.5u l=2u
XRN2   vabn  vabn  rn1   vss   sg13_hv_nmos w=5u l=1u
XRN1   rn1   rn1   vss   vss   sg13_hv_nmos w=5u l=0.5u
* Tail, taken from the sink line nbx (NMOS 1/3 of a sink, 5 uA, into a PMOS diode vbt, then 4:1):
* on waking the tail can only come up after the sinks, so it never pumps the folding nodes up.
XBS3   vbt   nbx   vss   vss   sg13_hv_nmos w=9.33u l=14u
XBT1   vbt   vbt   vddio vddio sg13_hv_pmos w=5u l=4u
XBT2   vbt   vbt   vddio vddio sg13_hv_pmos w=5u l=4u
* tail: 8 units of 5/4, 20 uA.
XT1    tail  vbt   vddio vddio sg13_hv_pmos w=5u l=4u
XT2    tail  vbt   vddio vddio sg13_hv_pmos w=5u l=4u
XT3    tail  vbt   vddio vddio sg13_hv_pmos w=5u l=4u
XT4    tail  vbt   vddio vddio sg13_hv_pmos w=5u l=4u
XT5    tail  vbt   vddio vddio sg13_hv_pmos w=5u l=4u
XT6    tail  vbt   vddio vddio sg13_hv_pmos w=5u l=4u
XT7    tail  vbt   vddio vddio sg13_hv_pmos w=5u l=4u
XT8    tail  vbt   vddio vddio sg13_hv_pmos w=5u l=4u
* NMOS sinks from nbx for the PMOS-side biases: vabp 2.5 uA (a sixth of a folded sink), vcp 5 uA.
XBS1   vabp  nbx   vss   vss   sg13_hv_nmos w=4.67u l=14u
XBS2   vcp   nbx   vss   vss   sg13_hv_nmos w=9.33u l=14u
* vabp: two stacked PMOS diodes from VDDIO, 1/40 replica of the output PMOS and a copy of the floating
* PMOS, fed 2.5 uA.
XRP1   rp1   rp1   vddio vddio sg13_hv_pmos w=2.5u l=0.5u
XRP2   vabp  vabp  rp1   vddio sg13_hv_pmos w=5u l=1u
* vcp: a narrow PMOS diode at 5 uA, about one Vdsat below what the top mirror needs.
XBCP   vcp   vcp   vddio vddio sg13_hv_pmos w=7u l=8u

* ---- Input pair: W*L = 300 um2 a device (sigma Vt 0.26 mV each), weak inversion at 10 uA for
* gm 146 uS; L = 2 um so that the kit's 3 nm length spread moves the current only 0.15 %
* (0.1 mV at the input); bulk to the common source (own n-well) so the input can go down to 0.1 V.
* inn drives the diode side of the fold (M1), inp the output side (M2).
XM1    f1    inn   tail  tail  sg13_hv_pmos w=150u l=2u ng=10
XM2    f2    inp   tail  tail  sg13_hv_pmos w=150u l=2u ng=10
* folded NMOS sinks, 15 uA, W*L = 392 um2, W/L = 2: gm 72 uS (0.5 of the pair's 146 uS; sigma Vt
* 0.35 mV), Vdsat about 0.3 V; f1, f2 sit at 0.36 V (tt), which keeps the pair saturated with the
* input at 0.1 V.
XM3    f1    nbx   vss   vss   sg13_hv_nmos w=28u l=14u ng=2
XM4    f2    nbx   vss   vss   sg13_hv_nmos w=28u l=14u ng=2
* NMOS cascodes, 5 uA; vcn puts their sources (f1, f2) at 0.36 V.
XM5    e1    vcn   f1    vss   sg13_hv_nmos w=20u l=2u ng=2
XM6    gn    vcn   f2    vss   sg13_hv_nmos w=20u l=2u ng=2
* top PMOS mirror, 5 uA, W*L = 225 um2, W/L = 4 (gm 30 uS, Vdsat about 0.25 V, which leaves the
* cascode 0.35 V under gp = VDDIO - 0.8 V), low-voltage cascode: gates at d1.
XM7    s7    d1    vddio vddio sg13_hv_pmos w=30u l=7.5u ng=2
XM8    s8    d1    vddio vddio sg13_hv_pmos w=30u l=7.5u ng=2
XM9    d1    vcp   s7    vddio sg13_hv_pmos w=40u l=1u ng=4
XM10   gp    vcp   s8    vddio sg13_hv_pmos w=40u l=1u ng=4
* floating current source on the diode side, a copy of the class-AB pair, so both halves see alike.
XAP1   e1    vabp  d1    vddio sg13_hv_pmos w=5u l=1u
XAN1   d1    vabn  e1    vss   sg13_hv_nmos w=5u l=1u
* floating class-AB control between the output gates gp and gn.
XAP2   gn    vabp  gp    vddio sg13_hv_pmos w=5u l=1u
XAN2   gp    vabn  gn    vss   sg13_hv_nmos w=5u l=1u

* ---- Output devices, quiescent about 100 uA, gm 1.1 mS (PMOS) + 1.4 mS (NMOS) at 0.6 V out: the
* output pole (gm + 1/10k) / 20 pF lies near 20 MHz. The PMOS sources up to 120 uA + the NMOS's
* least current into 10 kohm at VDD - 0.1 V; the NMOS is wide (weak inversion, Vdsat under 0.1 V)
* so that the gain holds with the output at 0.1 V.
XMPO   out   gp    vddio vddio sg13_hv_pmos w=100u l=0.5u ng=10
XMNO   out   gn    vss   vss   sg13_hv_nmos w=200u l=0.5u ng=20
* Miller capacitors, 2 pF each (cap_cmim 36.5 um square): loop crossover 4 MHz at tt (2.5 to 6.2
* MHz over the corners), well below the output pole. Nulling resistors (rppd 1 x 30 um, about
* 8 kohm) put a left-half-plane zero near that pole: phase margin 65-70 deg into 20 pF || 10 kohm.
* Slew about 1 V/us at slow, set by the 5 uA top sources and 15 uA sinks into the Miller nodes.
XCC1   out   zp    cap_cmim w=36.5u l=36.5u
XCC2   out   zn    cap_cmim w=36.5u l=36.5u
XRZ1   zp    gp    vss   rppd w=1u l=30u
XRZ2   zn    gn    vss   rppd w=1u l=30u

* ---- Power-down: each line to the rail that cuts its current (minimum hv switches, off while on).
* Parked so, the lines come back in order on waking: vbp (tens of ns), nbx and with it vbt and the
* tail (0.3 us at cold), then the class-AB gates; the output settles to 0.3 mV 1.2 us after
* buf_en rises at cold (buf_wake).
XOPU   gp    en_h  vddio vddio sg13_hv_pmos w=1u l=0.45u
XBPU   vbp   en_h  vddio vddio sg13_hv_pmos w=1u l=0.45u
XBTPU  vbt   en_h  vddio vddio sg13_hv_pmos w=1u l=0.45u
XD1PU  d1    en_h  vddio vddio sg13_hv_pmos w=1u l=0.45u
XCPPU  vcp   en_h  vddio vddio sg13_hv_pmos w=1u l=0.45u
XABPU  vabp  en_h  vddio vddio sg13_hv_pmos w=1u l=0.45u
XOPD   gn    enb_h vss   vss   sg13_hv_nmos w=1u l=0.45u
XNBPD  nbx   enb_h vss   vss   sg13_hv_nmos w=1u l=0.45u
XCNPD  vcn   enb_h vss   vss   sg13_hv_nmos w=1u l=0.45u
XABPD  vabn  enb_h vss   vss   sg13_hv_nmos w=1u l=0.45u
* Parking of the inner nodes that the cut lines leave with every device on them off (no DC path:
* the whole receiver's operating point failed at cold with them). Same minimum switches; each sits
* with Vds = 0 when off, so it adds no VDDIO current, and only leakage and about 1 fF when on.
* Operating points beside each (tt, vin 0.6 V, from .op).
* folding nodes f1, f2 (0.38 V) to vss: one switch each, alike, so their leakage cancels.
XF1PD  f1    enb_h vss   vss   sg13_hv_nmos w=1u l=0.45u
XF2PD  f2    enb_h vss   vss   sg13_hv_nmos w=1u l=0.45u
* tail (1.3 V) to vss, not to VDDIO: at VDDIO the input pair would conduct into the parked f1, f2.
* At vss the pair has Vsg <= 0 and Vds = 0; on waking the tail source lifts it after the sinks.
XTLPD  tail  enb_h vss   vss   sg13_hv_nmos w=1u l=0.45u
* e1 (0.62 V, the diode-side twin of gn) to vss, as XOPD parks gn.
XE1PD  e1    enb_h vss   vss   sg13_hv_nmos w=1u l=0.45u
* replica folding node fbx (0.31 V) to vss, as f1, f2.
XFBPD  fbx   enb_h vss   vss   sg13_hv_nmos w=1u l=0.45u
* rn1 (0.66 V), midpoint of the vabn diode stack, to vss.
XRNPD  rn1   enb_h vss   vss   sg13_hv_nmos w=1u l=0.45u
* cascode sources s7, s8 (2.84 V) to VDDIO: a pair, alike.
XS7PU  s7    en_h  vddio vddio sg13_hv_pmos w=1u l=0.45u
XS8PU  s8    en_h  vddio vddio sg13_hv_pmos w=1u l=0.45u
* rp1 (2.52 V), midpoint of the vabp diode stack, to VDDIO.
XRPPU  rp1   en_h  vddio vddio sg13_hv_pmos w=1u l=0.45u
* zp, zn need none: the nulling resistors tie them to the parked gp, gn.
.ends testbuf_amp

* The buffer: the amplifier with its inverting input on out. buf_loop opens this wire with a probe
* around testbuf_amp itself, so the loop it measures is this one.
.subckt testbuf in out buf_en ib_buf vddio vdd vss
XAMP in out out buf_en ib_buf vddio vdd vss testbuf_amp
.ends testbuf
