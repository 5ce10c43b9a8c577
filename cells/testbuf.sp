.subckt testbuf_amp inp inn out buf_en ib_buf vddio vdd vss

* level shifter, buf_en to VDDIO
XLI_P  enl_b buf_en vdd vdd sg13_lv_pmos w=1u l=0.13u
XLI_N  enl_b buf_en vss vss sg13_lv_nmos w=0.5u l=0.13u
* wide pull-downs: they must overpower the PMOS with 1.08 V of gate drive at ss, -20 C
XLS_NA xa buf_en vss vss sg13_hv_nmos w=4u l=0.45u ng=2
XLS_NB xb enl_b  vss vss sg13_hv_nmos w=4u l=0.45u ng=2
XLS_PA xa xb vddio vddio sg13_hv_pmos w=0.5u l=2u
XLS_PB xb xa vddio vddio sg13_hv_pmos w=0.5u l=2u
XLB1_P enb_h xb vddio vddio sg13_hv_pmos w=1u l=0.45u
XLB1_N enb_h xb vss   vss   sg13_hv_nmos w=0.5u l=0.45u
XLB2_P en_h enb_h vddio vddio sg13_hv_pmos w=1u l=0.45u
XLB2_N en_h enb_h vss   vss   sg13_hv_nmos w=0.5u l=0.45u

* bias
* Small 2.5/2 units on vbp, so that the line settles in tens of ns on waking. The switch cuts ib_buf
* from the diode while off, so VDDIO then carries leakage only.
XBD    vbp   vbp   vddio vddio sg13_hv_pmos w=2.5u l=2u
XBD2   vbp   vbp   vddio vddio sg13_hv_pmos w=2.5u l=2u
XBSW   vbp   enb_h ib_buf vddio sg13_hv_pmos w=2u l=0.45u
* sink bias: a replica of sink and cascode at the real sinks' drain voltage (systematic offset)
XB11   nbx   vbp   vddio vddio sg13_hv_pmos w=2.5u l=2u
XB12   nbx   vbp   vddio vddio sg13_hv_pmos w=2.5u l=2u
XB13   nbx   vbp   vddio vddio sg13_hv_pmos w=2.5u l=2u
XB14   nbx   vbp   vddio vddio sg13_hv_pmos w=2.5u l=2u
XB15   nbx   vbp   vddio vddio sg13_hv_pmos w=2.5u l=2u
XB16   nbx   vbp   vddio vddio sg13_hv_pmos w=2.5u l=2u
XBNC   nbx   vcn   fbx   vss   sg13_hv_nmos w=20u l=2u ng=2
XBNS   fbx   nbx   vss   vss   sg13_hv_nmos w=28u l=14u ng=2
* cascode bias vcn
XB2    vcn   vbp   vddio vddio sg13_hv_pmos w=2.5u l=2u
XBCN   vcn   vcn   vss   vss   sg13_hv_nmos w=1.5u l=8u
* vabn: 1/40 replica of the output NMOS under a copy of the floating NMOS, so 100 uA of quiescent
XB3    vabn  vbp   vddio vddio sg13_hv_pmos w=2.5u l=2u
XRN2   vabn  vabn  rn1   vss   sg13_hv_nmos w=5u l=1u
XRN1   rn1   rn1   vss   vss   sg13_hv_nmos w=5u l=0.5u
* The tail is taken from the sink line, so on waking it comes up after the sinks and never pumps
* the folding nodes up.
XBS3   vbt   nbx   vss   vss   sg13_hv_nmos w=9.33u l=14u
XBT1   vbt   vbt   vddio vddio sg13_hv_pmos w=5u l=4u
XBT2   vbt   vbt   vddio vddio sg13_hv_pmos w=5u l=4u
* tail, 20 uA
XT1    tail  vbt   vddio vddio sg13_hv_pmos w=5u l=4u
XT2    tail  vbt   vddio vddio sg13_hv_pmos w=5u l=4u
XT3    tail  vbt   vddio vddio sg13_hv_pmos w=5u l=4u
XT4    tail  vbt   vddio vddio sg13_hv_pmos w=5u l=4u
XT5    tail  vbt   vddio vddio sg13_hv_pmos w=5u l=4u
XT6    tail  vbt   vddio vddio sg13_hv_pmos w=5u l=4u
XT7    tail  vbt   vddio vddio sg13_hv_pmos w=5u l=4u
XT8    tail  vbt   vddio vddio sg13_hv_pmos w=5u l=4u
* sinks for vabp (2.5 uA) and vcp (5 uA)
XBS1   vabp  nbx   vss   vss   sg13_hv_nmos w=4.67u l=14u
XBS2   vcp   nbx   vss   vss   sg13_hv_nmos w=9.33u l=14u
* vabp: 1/40 replica of the output PMOS under a copy of the floating PMOS
XRP1   rp1   rp1   vddio vddio sg13_hv_pmos w=2.5u l=0.5u
XRP2   vabp  vabp  rp1   vddio sg13_hv_pmos w=5u l=1u
XBCP   vcp   vcp   vddio vddio sg13_hv_pmos w=7u l=8u

* input pair
* 150u/2u (300 um2, sigma Vt 0.26 mV): L = 2 um so that the kit's 3 nm length spread costs 0.1 mV;
* own n-well on the tail so that the input reaches 0.1 V
XM1    f1    inn   tail  tail  sg13_hv_pmos w=150u l=2u ng=10
XM2    f2    inp   tail  tail  sg13_hv_pmos w=150u l=2u ng=10
* folded sinks, 15 uA
* 28u/14u: gm half the pair's; f1, f2 at 0.36 V keep the pair saturated with the input at 0.1 V
XM3    f1    nbx   vss   vss   sg13_hv_nmos w=28u l=14u ng=2
XM4    f2    nbx   vss   vss   sg13_hv_nmos w=28u l=14u ng=2
* cascodes
XM5    e1    vcn   f1    vss   sg13_hv_nmos w=20u l=2u ng=2
XM6    gn    vcn   f2    vss   sg13_hv_nmos w=20u l=2u ng=2
* top mirror, low-voltage cascode
* 30u/7.5u (225 um2): Vdsat 0.25 V leaves the cascode 0.35 V under gp
XM7    s7    d1    vddio vddio sg13_hv_pmos w=30u l=7.5u ng=2
XM8    s8    d1    vddio vddio sg13_hv_pmos w=30u l=7.5u ng=2
XM9    d1    vcp   s7    vddio sg13_hv_pmos w=40u l=1u ng=4
XM10   gp    vcp   s8    vddio sg13_hv_pmos w=40u l=1u ng=4
* diode-side copy of the class-AB pair, so both halves see alike
XAP1   e1    vabp  d1    vddio sg13_hv_pmos w=5u l=1u
XAN1   d1    vabn  e1    vss   sg13_hv_nmos w=5u l=1u
* class-AB control
XAP2   gn    vabp  gp    vddio sg13_hv_pmos w=5u l=1u
XAN2   gp    vabn  gn    vss   sg13_hv_nmos w=5u l=1u

* output stage
* 100 uA of quiescent current puts the output pole into 20 pF near 20 MHz. The wide NMOS has a Vdsat
* under 0.1 V, so the gain holds with the output at 0.1 V.
XMPO   out   gp    vddio vddio sg13_hv_pmos w=100u l=0.5u ng=10
XMNO   out   gn    vss   vss   sg13_hv_nmos w=200u l=0.5u ng=20
* compensation
* 2 pF Miller capacitors: crossover near 4 MHz, below the output pole; 8 kohm nulling resistors put
* a left-half-plane zero near that pole
XCC1   out   zp    cap_cmim w=36.5u l=36.5u
XCC2   out   zn    cap_cmim w=36.5u l=36.5u
XRZ1   zp    gp    vss   rppd w=1u l=30u
XRZ2   zn    gn    vss   rppd w=1u l=30u

* power-down
* Each bias line goes to the rail that cuts its current, so the lines return in order on waking.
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
* Parking of the inner nodes that the cut lines leave floating: with them floating the receiver's
* operating point failed at cold. Each switch sits at Vds = 0 when off.
XF1PD  f1    enb_h vss   vss   sg13_hv_nmos w=1u l=0.45u
XF2PD  f2    enb_h vss   vss   sg13_hv_nmos w=1u l=0.45u
* The tail parks at vss, not VDDIO: at VDDIO the input pair would conduct into the parked f1, f2.
XTLPD  tail  enb_h vss   vss   sg13_hv_nmos w=1u l=0.45u
XE1PD  e1    enb_h vss   vss   sg13_hv_nmos w=1u l=0.45u
XFBPD  fbx   enb_h vss   vss   sg13_hv_nmos w=1u l=0.45u
XRNPD  rn1   enb_h vss   vss   sg13_hv_nmos w=1u l=0.45u
XS7PU  s7    en_h  vddio vddio sg13_hv_pmos w=1u l=0.45u
XS8PU  s8    en_h  vddio vddio sg13_hv_pmos w=1u l=0.45u
XRPPU  rp1   en_h  vddio vddio sg13_hv_pmos w=1u l=0.45u
.ends testbuf_amp

* follower; buf_loop probes the loop around testbuf_amp
.subckt testbuf in out buf_en ib_buf vddio vdd vss
XAMP in out out buf_en ib_buf vddio vdd vss testbuf_amp
.ends testbuf
