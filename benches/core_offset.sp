Humiq core_offset: input-referred offset of the I TIA of tia_core alone, tst on

Vsup vdd 0 {vdd}
Rtst tst vdd 1k
Vcm vcms 0 dc 0.3

* cell under test: ib drawn by a 40 uA sink, VCM from 0.3 V through 1 kohm
Iib ib 0 dc 40u
Rcm vcms vcm 1k
Xc bbip bbin bbqp bbqn oip oin oqp oqn ib vbias vcm tst vdd 0 tia_core
* next stage and the mux's off input
XL1 oip 0 cparasitic c=0.53p
XL2 oin 0 cparasitic c=0.53p
XL3 oqp 0 cparasitic c=0.53p
XL4 oqn 0 cparasitic c=0.53p

* Copy for the noise gain, its I TIA's + input opened inside the core (benches/opened.py): two
* operating points, 0 and 1 mV in series with the gates.
Iib2 ib2 0 dc 40u
Rcm2 vcms vcm2 1k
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
let cm = (op1.v(oip) + op1.v(oin))/2
echo "noise_gain = $&ng"
echo "vos_mv = $&vos"
echo "out_cm_v = $&cm"
.endc
.end
