Humiq path_response: one switch-and-TIA path, I then Q, transimpedance and baseband impedance from 1 to 300 MHz

Vsup vdd 0 {vdd}

* path, in path_mc's order
Xb vdd 0 ib vcm ibfb vref_n vref_p bias
Rbf ibfb vdd 100k
Xc bbip bbin bbqp bbqn oip oin oqp oqn ib vbias vcm tst vdd 0 tia_core
Rtst tst 0 1k
* lo0 switches on for I, lo90 switches (RFP to BBQN, RFN to BBQP) for Q
Xm rfp rfn gi gq loff loff bbip bbin bbqp bbqn 0 mixer
Vgi gi_s 0 {vdd}
Rgi gi_s gi 1k
Vgq gq_s 0 0
Rgq gq_s gq 1k
Rlf loff 0 1k
* floating 100 ohm source, 1 V differential; Vsense reads the current into RFP
Vep ep rc dc 0 ac 0.5 0
Ven en rc dc 0 ac 0.5 180
Rsc rc 0 1g
Rsp ep rp_s 50
Vsense rp_s rfp 0
Rsn en rfn 50
* next stage and the mux's off input
XL1 oip 0 cparasitic c=0.53p
XL2 oin 0 cparasitic c=0.53p
XL3 oqp 0 cparasitic c=0.53p
XL4 oqn 0 cparasitic c=0.53p

.control
set wr_singlescale
set wr_vecnames
op
let vcm_v = v(vcm)
let vref_n_v = v(vref_n)
let vref_p_v = v(vref_p)
let vbias_v = v(vbias)
let vdd_v = v(vdd)
set vdd_on = $&vdd_v
echo "vcm_v = $&vcm_v"
echo "vref_n_v = $&vref_n_v"
echo "vref_p_v = $&vref_p_v"
echo "vbias_v = $&vbias_v"

ac dec 40 1meg 300meg
let iport = i(vsense)
let vport = v(rfp) - v(rfn)
let vbb = v(bbip) - v(bbin)
let vout = v(oip) - v(oin)
wrdata path_i.dat iport vport vbb vout

alter vgi dc=0
alter vgq dc=$vdd_on
ac dec 40 1meg 300meg
let iport = i(vsense)
let vport = v(rfp) - v(rfn)
let vbb = v(bbqn) - v(bbqp)
let vout = v(oqn) - v(oqp)
wrdata path_q.dat iport vport vbb vout
.endc
.end
