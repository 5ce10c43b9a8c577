Humiq path_mc: one switch-and-TIA path, gain and phase at 10 MHz

Vsup vdd 0 {vdd}

* path
Xb vdd 0 ib vcm ibfb vref_n vref_p bias
Rbf ibfb vdd 100k
Xc bbip bbin bbqp bbqn oip oin oqp oqn ib vbias vcm tst vdd 0 tia_core
Rtst tst 0 1k
* lo0 switches held on
Xm rfp rfn lo0 loff loff loff bbip bbin bbqp bbqn 0 mixer
Rl0 lo0 vdd 1k
Rlf loff 0 1k
* floating 100 ohm source, 1 V differential
Vep ep rc dc 0 ac 0.5 0
Ven en rc dc 0 ac 0.5 180
Rsc rc 0 1g
Rsp ep rfp 50
Rsn en rfn 50
* next stage and the mux's off input
XL1 oip 0 cparasitic c=0.53p
XL2 oin 0 cparasitic c=0.53p
XL3 oqp 0 cparasitic c=0.53p
XL4 oqn 0 cparasitic c=0.53p

.control
ac lin 1 10meg 10meg
let vo = (v(oip) - v(oin))/0.5
let g = db(vo)
let p = 180*ph(vo)/pi
echo "gain_db = $&g"
echo "phase_deg = $&p"
.endc
.end
