* core_offset: input-referred offset of the I TIA of tia_core alone, tst on.
* The extracted core is flat, so the noise gain cannot come from a split copy of the TIA as in
* tia_offset: it is read from port voltages. No DC current enters the OTA gates, so
* v(inp) = (R_F v(bbp) + R_B v(outn))/(R_F + R_B) and likewise v(inn), and the OTA's input
* vin = v(inn) - v(inp) = (v(outd) - kf v(bbd))/(1 + kf), with kf = R_F/R_B, outd = outp - outn and
* bbd = bbp - bbn. The OTA's DC gain (about 160 under R_F) leaves vin short of the offset by
* outd/A, so a second operating point with 40 uA pushed from bbin to bbip gives
* A = d(outd)/d(-vin), and vos = vin + outd/A, signed as a source at the OTA's + input.
* Loads: 0.53 pF on each output (next stage and the mux's off input).

Vsup vdd 0 {vdd}
Rtst tst vdd 1k
Iib ib 0 dc 40u
Vcm vcms 0 dc 0.3
Rcm vcms vcm 1k
Iinj bbin bbip dc 0

Xc bbip bbin bbqp bbqn oip oin oqp oqn ib vbias vcm tst vdd 0 tia_core
XL1 oip 0 cparasitic c=0.53p
XL2 oin 0 cparasitic c=0.53p
XL3 oqp 0 cparasitic c=0.53p
XL4 oqn 0 cparasitic c=0.53p

.control
op
alter iinj dc=40u
op

* kf of the kit's rppd at tt as drawn, from .op of the model: R_F two 1.65u x 19u pieces in
* parallel, 1507.4 ohm; R_B 10u x 2.1u, 61.54 ohm (the schematic's one 3.3u piece gives 24.58)
let kf = 24.50
let o0 = op1.v(oip) - op1.v(oin)
let o1 = op2.v(oip) - op2.v(oin)
let vin0 = (o0 - kf*(op1.v(bbip) - op1.v(bbin)))/(1 + kf)
let vin1 = (o1 - kf*(op2.v(bbip) - op2.v(bbin)))/(1 + kf)
let gain = (o1 - o0)/(vin0 - vin1)
let vos = 1000*(vin0 + o0/gain)
let cm = (op1.v(oip) + op1.v(oin))/2
echo "vos_mv = $&vos"
echo "ota_gain = $&gain"
echo "out_cm_v = $&cm"
.endc
.end
