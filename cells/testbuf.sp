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
* Currents (buf_en high, tt): reference 5, tail 10, folded sinks 2 x 10, top sources 2 x 5, bias
* branches 2 x 10 + 4 x 2.5, output quiescent about 40 uA: about 0.3 mW from VDDIO.
* Off (buf_en low): every bias line is pulled to the rail that cuts its current, both output gates
* to the rail that turns the output devices off; the input pair and the class-AB loop draw nothing.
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

* ---- Bias: ib_buf into a PMOS diode; unit PMOS mirror W/L = 5/4 at 2.5 uA.
* The diode (2 units, 5 uA) reaches the pin through an hv PMOS switch that opens when off.
XBD    vbp   vbp   vddio vddio sg13_hv_pmos w=5u l=4u ng=1
XBD2   vbp   vbp   vddio vddio sg13_hv_pmos w=5u l=4u ng=1
XBSW   vbp   enb_h ib_buf vddio sg13_hv_pmos w=2u l=0.45u
XBPU   vbp   en_h  vddio vddio sg13_hv_pmos w=1u l=0.45u
* tail: 4 units, 10 uA.
XT1    tail  vbp   vddio vddio sg13_hv_pmos w=5u l=4u
XT2    tail  vbp   vddio vddio sg13_hv_pmos w=5u l=4u
XT3    tail  vbp   vddio vddio sg13_hv_pmos w=5u l=4u
XT4    tail  vbp   vddio vddio sg13_hv_pmos w=5u l=4u
* wide-swing bias of the folded sinks: 4 units (10 uA) into a replica of sink + cascode, so that the
* replica sink sits at the same drain voltage as the real ones (systematic offset).
XB11   nbx   vbp   vddio vddio sg13_hv_pmos w=5u l=4u
XB12   nbx   vbp   vddio vddio sg13_hv_pmos w=5u l=4u
XB13   nbx   vbp   vddio vddio sg13_hv_pmos w=5u l=4u
XB14   nbx   vbp   vddio vddio sg13_hv_pmos w=5u l=4u
XBNC   nbx   vcn   fbx   vss   sg13_hv_nmos w=20u l=2u ng=2
XBNS   fbx   nbx   vss   vss   sg13_hv_nmos w=20u l=10u ng=2
* vcn: 1 unit (2.5 uA) into a narrow NMOS diode; vcn = f + Vgs(cascode) with f about 0.4 V.
XB2    vcn   vbp   vddio vddio sg13_hv_pmos w=5u l=4u
XBCN   vcn   vcn   vss   vss   sg13_hv_nmos w=2u l=8u
* vabn: 1 unit (2.5 uA) into two stacked NMOS diodes, a 1/16 replica of the output NMOS and a copy
* of the floating NMOS: the translinear loop sets the output quiescent current to 16 x 2.5 = 40 uA.
XB3    vabn  vbp   vddio vddio sg13_hv_pmos w=5u l=4u
XRN2   vabn  vabn  rn1   vss   sg13_hv_nmos w=5u l=1u
XRN1   rn1   rn1   vss   vss   sg13_hv_nmos w=6.25u l=0.5u
* NMOS sinks of 2.5 uA (quarter of a folded sink) from nbx for the PMOS-side biases.
XBS1   vabp  nbx   vss   vss   sg13_hv_nmos w=5u l=10u
XBS2   vcp   nbx   vss   vss   sg13_hv_nmos w=5u l=10u
* vabp: two stacked PMOS diodes from VDDIO, 1/16 replica of the output PMOS and a copy of the floating
* PMOS, fed 2.5 uA.
XRP1   rp1   rp1   vddio vddio sg13_hv_pmos w=2.5u l=0.5u
XRP2   vabp  vabp  rp1   vddio sg13_hv_pmos w=5u l=1u
* vcp: a narrow PMOS diode at 2.5 uA, about one Vdsat below what the top mirror needs.
XBCP   vcp   vcp   vddio vddio sg13_hv_pmos w=2u l=8u

* ---- Input pair: W*L = 150 um2 a device (sigma Vt 0.37 mV each), weak inversion at 5 uA for
* gm about 100 uS; bulk to the common source (own n-well) so the input can go down to 0.1 V.
XM1    f1    inn   tail  tail  sg13_hv_pmos w=150u l=1u ng=10
XM2    f2    inp   tail  tail  sg13_hv_pmos w=150u l=1u ng=10
* folded NMOS sinks, 10 uA, W*L = 200 um2, W/L = 2: gm about 60 uS (0.6 of the pair's), Vdsat about
* 0.3 V so that f1, f2 near 0.4 V keep the pair saturated with the input at 0.1 V.
XM3    f1    nbx   vss   vss   sg13_hv_nmos w=20u l=10u ng=2
XM4    f2    nbx   vss   vss   sg13_hv_nmos w=20u l=10u ng=2
* NMOS cascodes, 5 uA.
XM5    e1    vcn   f1    vss   sg13_hv_nmos w=20u l=2u ng=2
XM6    gn    vcn   f2    vss   sg13_hv_nmos w=20u l=2u ng=2
* top PMOS mirror, 5 uA, W*L = 200 um2, W/L = 2 (gm about 25 uS), low-voltage cascode: gates at d1.
XM7    s7    d1    vddio vddio sg13_hv_pmos w=20u l=10u ng=2
XM8    s8    d1    vddio vddio sg13_hv_pmos w=20u l=10u ng=2
XM9    d1    vcp   s7    vddio sg13_hv_pmos w=40u l=1u ng=4
XM10   gp    vcp   s8    vddio sg13_hv_pmos w=40u l=1u ng=4
* floating current source on the diode side, a copy of the class-AB pair, so both halves see alike.
XAP1   e1    vabp  d1    vddio sg13_hv_pmos w=5u l=1u
XAN1   d1    vabn  e1    vss   sg13_hv_nmos w=5u l=1u
* floating class-AB control between the output gates gp and gn.
XAP2   gn    vabp  gp    vddio sg13_hv_pmos w=5u l=1u
XAN2   gp    vabn  gn    vss   sg13_hv_nmos w=5u l=1u

* ---- Output devices, quiescent 40 uA: PMOS sources up to 110 uA + into 10 kohm at 1.1 V;
* NMOS wide (weak inversion, Vdsat below 0.1 V) so that it still has gain with out at 0.1 V.
XMPO   out   gp    vddio vddio sg13_hv_pmos w=40u l=0.5u ng=4
XMNO   out   gn    vss   vss   sg13_hv_nmos w=100u l=0.5u ng=10
* Miller capacitors, 2 pF each (cap_cmim 36.5 um square): GBW = gm1 / (2 pi 4 pF) about 4 MHz,
* below the output pole (gm_out + 1/10k) / 20 pF.
XCC1   out   gp    cap_cmim w=36.5u l=36.5u
XCC2   out   gn    cap_cmim w=36.5u l=36.5u

* ---- Power-down: each line to the rail that cuts its current.
XOPU   gp    en_h  vddio vddio sg13_hv_pmos w=1u l=0.45u
XD1PU  d1    en_h  vddio vddio sg13_hv_pmos w=1u l=0.45u
XCPPU  vcp   en_h  vddio vddio sg13_hv_pmos w=1u l=0.45u
XABPU  vabp  en_h  vddio vddio sg13_hv_pmos w=1u l=0.45u
XOPD   gn    enb_h vss   vss   sg13_hv_nmos w=1u l=0.45u
XNBPD  nbx   enb_h vss   vss   sg13_hv_nmos w=1u l=0.45u
XCNPD  vcn   enb_h vss   vss   sg13_hv_nmos w=1u l=0.45u
XABPD  vabn  enb_h vss   vss   sg13_hv_nmos w=1u l=0.45u
.ends testbuf_amp

* The buffer: the amplifier with its inverting input on out. buf_loop opens this wire with a probe
* around testbuf_amp itself, so the loop it measures is this one.
.subckt testbuf in out buf_en ib_buf vddio vdd vss
XAMP in out out buf_en ib_buf vddio vdd vss testbuf_amp
.ends testbuf
