* bias: beta-multiplier current reference with start-up, the TIA bank sink, the test buffer's
* sink and the common-mode voltage.
* Ports (architecture.md): vdd vss ib vcm ib_buf vref_n vref_p
*   ib      sinks about 40 uA from tia_core's bank diode
*   ib_buf  sinks about 5 uA through an sg13_hv_nmos cascode that stands VDDIO (the buffer's PMOS diode)
*   vcm     about 0.3 V, the common mode of the mixer and TIAs
*   vref_n, vref_p  gate lines of the reference, read by the test mux
.subckt bias vdd vss ib vcm ib_buf vref_n vref_p
* Core: 10 uA a branch at tt (6.7 at ss, 1.08 V, -20 C; 13 at ff, 85 C). MN1 20u/1u diode, MN2 four
* units of it (K = 4) over RBM (rppd 2u x 46u, about 6 kohm); MP3 diode on the MN2 side, MP4 feeds
* MN1. Moderate inversion: I near n VT ln(K) / RBM, so the TIA pair's weak-inversion gm (I/(n VT))
* and with it the GBW follow 1/RBM more than the process.
XMN1  vref_n vref_n vss vss sg13_lv_nmos w=20u l=1u ng=4
XMN2a vref_p vref_n sr vss sg13_lv_nmos w=20u l=1u ng=4
XMN2b vref_p vref_n sr vss sg13_lv_nmos w=20u l=1u ng=4
XMN2c vref_p vref_n sr vss sg13_lv_nmos w=20u l=1u ng=4
XMN2d vref_p vref_n sr vss sg13_lv_nmos w=20u l=1u ng=4
XRBM sr vss vss rppd w=2u l=46u
XMP3 vref_p vref_p vdd vdd sg13_lv_pmos w=8u l=2u ng=2
XMP4 vref_n vref_p vdd vdd sg13_lv_pmos w=8u l=2u ng=2
* Start-up: with no current vref_n sits at 0, MSD is off and the weak 0.5u/20u pull-up takes su high;
* MSI then pulls the PMOS gates down and the core leaves its zero state. Running, vref_n (0.26 V at
* tt, 0.32 V cold) holds su below 50 mV through MSD (4u/1u, far stronger than the nA pull-up), so MSI
* is off; the pull-up costs under 0.1 uA.
XMSP su vss vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1
XMSD su vref_n vss vss sg13_lv_nmos w=4u l=1u ng=1
XMSI vref_p su vss vss sg13_lv_nmos w=1u l=0.5u ng=1
* ib: 38 uA at tt, four 16u/1u devices (0.8 of MN1 each: their drains sit 0.3 V above MN1's).
XMOa ib vref_n vss vss sg13_lv_nmos w=16u l=1u ng=4
XMOb ib vref_n vss vss sg13_lv_nmos w=16u l=1u ng=4
XMOc ib vref_n vss vss sg13_lv_nmos w=16u l=1u ng=4
XMOd ib vref_n vss vss sg13_lv_nmos w=16u l=1u ng=4
* ib_buf: 5.6 uA from 10u/1u (its drain sits lower than ib's, so a half unit gives more than half),
* under a 2u/0.5u hv NMOS cascode whose gate is VDD: the lv device sees at most VDD - Vgs(hv), the
* hv drain stands VDDIO.
XMBF nbf vref_n vss vss sg13_lv_nmos w=10u l=1u ng=2
XMBH ib_buf vdd nbf vss sg13_hv_nmos w=2u l=0.5u ng=1
* vcm: 10 uA from a PMOS unit into 30 kohm rppd (1u x 115u): 0.295 V at tt, 0.22 V at ss -20 C, 0.35 V
* at ff 85 C 1.08 V. 1 pF holds it against the CMFB gates' kickback and keeps its settling (30 ns)
* inside the start-up budget.
XMPV vcm vref_p vdd vdd sg13_lv_pmos w=8u l=2u ng=2
XRVC vcm vss vss rppd w=1u l=115u
XCVC vcm vss cap_cmim w=25.8u l=25.8u
.ends bias
