.subckt bias vdd vss ib vcm ib_buf vref_n vref_p
* beta multiplier
* 10 uA a branch at tt (6.7 uA at ss, -20 C; 13 uA at ff, 85 C). K = 4 over RBM (2u x 46u, about
* 6 kohm); moderate inversion, so the TIA pair's gm follows 1/RBM more than the process
XMN1  vref_n vref_n vss vss sg13_lv_nmos w=20u l=1u ng=4
XMN2a vref_p vref_n sr vss sg13_lv_nmos w=20u l=1u ng=4
XMN2b vref_p vref_n sr vss sg13_lv_nmos w=20u l=1u ng=4
XMN2c vref_p vref_n sr vss sg13_lv_nmos w=20u l=1u ng=4
XMN2d vref_p vref_n sr vss sg13_lv_nmos w=20u l=1u ng=4
XRBM sr vss vss rppd w=2u l=46u
XMP3 vref_p vref_p vdd vdd sg13_lv_pmos w=8u l=2u ng=2
XMP4 vref_n vref_p vdd vdd sg13_lv_pmos w=8u l=2u ng=2

* start-up
* With no current the 0.5u/20u pull-up takes su high and MSI pulls the PMOS gates down. Running, MSD
* holds su below 50 mV, and the pull-up costs under 0.1 uA.
XMSP su vss vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1
XMSD su vref_n vss vss sg13_lv_nmos w=4u l=1u ng=1
XMSI vref_p su vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* tia_core bank sink
* 38 uA at tt: four 16u/1u units, 0.8 of MN1 each because their drains sit 0.3 V higher
XMOa ib vref_n vss vss sg13_lv_nmos w=16u l=1u ng=4
XMOb ib vref_n vss vss sg13_lv_nmos w=16u l=1u ng=4
XMOc ib vref_n vss vss sg13_lv_nmos w=16u l=1u ng=4
XMOd ib vref_n vss vss sg13_lv_nmos w=16u l=1u ng=4

* test buffer sink
* 5.6 uA from 10u/1u; the hv cascode (gate at VDD) stands VDDIO on ib_buf
XMBF nbf vref_n vss vss sg13_lv_nmos w=10u l=1u ng=2
XMBH ib_buf vdd nbf vss sg13_hv_nmos w=2u l=0.5u ng=1

* vcm
* 10 uA into 30 kohm (1u x 115u): 0.295 V at tt, 0.22 V at ss -20 C, 0.35 V at ff 85 C 1.08 V
XMPV vcm vref_p vdd vdd sg13_lv_pmos w=8u l=2u ng=2
XRVC vcm vss vss rppd w=1u l=115u
* 1 pF against the CMFB gates' kickback; settles in 30 ns, inside the start-up budget
XCVC vcm vss cap_cmim w=25.8u l=25.8u
.ends bias
