Humiq tia_offset: input-referred offset of the I TIA, LO off and tst on

Vsup vdd 0 {vdd}
Rtst tst vdd 1k

* cell under test
Xb vdd 0 ib vcm ibfb vref_n vref_p bias
Rbf ibfb vdd 100k
Xc bbip bbin bbqp bbqn oip oin oqp oqn ib vbias vcm tst vdd 0 tia_core
Xm rfp rfn lo lo lo lo bbip bbin bbqp bbqn 0 mixer
Rlo lo 0 1k
Rsp rfp rc 50
Rsn rfn rc 50
Rsc rc 0 1g
XL1 oip 0 cparasitic c=0.53p
XL2 oin 0 cparasitic c=0.53p
XL3 oqp 0 cparasitic c=0.53p
XL4 oqn 0 cparasitic c=0.53p

* Copy for the noise gain, its I TIA's + input opened inside the core (benches/opened.py): two
* operating points, 0 and 1 mV in series with the gates.
Xb2 vdd 0 ib2 vcm2 ibfb2 vref_n2 vref_p2 bias
Rbf2 ibfb2 vdd 100k
Xm2 rfp2 rfn2 lo lo lo lo bb2p bb2n bb2qp bb2qn 0 mixer
Rsp2 rfp2 rc2 50
Rsn2 rfn2 rc2 50
Rsc2 rc2 0 1g
Xc2 bb2p bb2n bb2qp bb2qn o2p o2n o2qp o2qn ib2 vbias2 vcm2 tst vdd 0 in2p g2p tia_core_open
Vgp g2p in2p dc 0
XL5 o2p 0 cparasitic c=0.53p
XL6 o2n 0 cparasitic c=0.53p
XL7 o2qp 0 cparasitic c=0.53p
XL8 o2qn 0 cparasitic c=0.53p

.control
op
let vout = v(oip) - v(oin)
let v0 = v(o2p) - v(o2n)
alter vgp dc=1m
op
let v1 = v(o2p) - v(o2n)
let ng = (v1 - op1.v0)/1m
let vos = 1000*op1.vout/ng
let voq = 1000*(op1.v(oqp) - op1.v(oqn))/ng
let cm = (op1.v(oip) + op1.v(oin))/2
echo "noise_gain = $&ng"
echo "vos_mv = $&vos"
echo "vos_q_mv = $&voq"
echo "out_cm_v = $&cm"
.endc
.end
