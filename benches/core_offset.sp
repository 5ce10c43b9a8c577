* core_offset: input-referred offset of the I TIA of tia_core alone, tst on.
* The tst gate shorts bbip to bbin. The extracted core is flat, so the noise gain cannot come from a
* split copy of the TIA: the offset is read from port voltages. With no DC current into the OTA gates,
* v(inp) = (R_F v(bbp) + R_B v(outn))/(R_F + R_B) and likewise v(inn), so the offset as a source at the
* OTA's + input is vos = (R_B v(outd) - R_F v(bbd))/(R_F + R_B), with outd = outp - outn and
* bbd = bbp - bbn. Only the ratio kf = R_F/R_B enters, and only through the small bbd term and the
* scale of outd, so its mismatch is second order.

Vsup vdd 0 {vdd}
Rtst tst vdd 1k
Iib ib 0 dc 40u
Vcm vcms 0 dc 0.3
Rcm vcms vcm 1k

Xc bbip bbin bbqp bbqn oip oin oqp oqn ib vbias vcm tst vdd 0 tia_core
XL1 oip 0 cparasitic c=0.53p
XL2 oin 0 cparasitic c=0.53p
XL3 oqp 0 cparasitic c=0.53p
XL4 oqn 0 cparasitic c=0.53p

.control
op
* kf = R_F/R_B of the kit's rppd at tt as drawn: R_F two 1.65u x 19u pieces in parallel (1507.4 ohm),
* R_B 10u x 3.6u (100.49 ohm), from .op of the kit's model (the schematic's single 3.3u piece: 15.05)
let kf = 15.00
let vos = 1000*((v(oip) - v(oin)) - kf*(v(bbip) - v(bbin)))/(1 + kf)
let voq = 1000*((v(oqp) - v(oqn)) - kf*(v(bbqp) - v(bbqn)))/(1 + kf)
let cm = (v(oip) + v(oin))/2
echo "vos_mv = $&vos"
echo "vos_q_mv = $&voq"
echo "out_cm_v = $&cm"
.endc
.end
