Humiq noise: DSB noise figure estimate of the receive path at 10 MHz, from .noise
* ngspice has no periodic noise analysis, so the path is taken static with its lo0 switches on and
* folding enters as a stated factor: with 25 % pulses the source noise at every odd LO harmonic n
* reaches the I output with weight 1/n^2, while the signal converts at 2 sqrt(2)/pi of the static
* gain, so F_DSB = (pi^2/8) F_static (0.91 dB).

Vsup vdd 0 {vdd}
Xb vdd 0 ib vcm ibfb vref_n vref_p bias
Rbf ibfb vdd 100k
Xc bbip bbin bbqp bbqn oip oin oqp oqn ib vbias vcm tst vdd 0 tia_core
Rtst tst 0 1k
Xm rfp rfn lo0 loff loff loff bbip bbin bbqp bbqn 0 mixer
Rl0 lo0 vdd 1k
Rlf loff 0 1k
Vin ep en dc 0 ac 1
Rsc en 0 1g
Rsp ep rfp 50
Rsn en rfn 50
XL1 oip 0 cparasitic c=0.53p
XL2 oin 0 cparasitic c=0.53p
XL3 oqp 0 cparasitic c=0.53p
XL4 oqn 0 cparasitic c=0.53p

.control
noise v(oip,oin) vin lin 1 10meg 10meg 1
setplot noise1
let ntot = onoise_spectrum^2
let nsrc = onoise_rsp^2 + onoise_rsn^2
let g2 = ntot/(inoise_spectrum^2)
let tk = nsrc/(4*1.380649e-23*100*g2)
let fst = 1 + (ntot - nsrc)/(nsrc*290/tk)
let fdsb = fst*pi^2/8
let nfs = 10*log10(fst)
let nf = 10*log10(fdsb)
let gdb = 10*log10(g2)
echo "sim_temp_k = $&tk"
echo "gain_static_db = $&gdb"
echo "nf_static_db = $&nfs"
echo "nf_db = $&nf"
.endc
.end
