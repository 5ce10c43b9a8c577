* noise: DSB noise figure estimate of the receive path at 10 MHz IF, from .noise.
* ngspice has no periodic noise analysis: the path is taken static, one switch of each polarity on
* (lo0 held high through 1 kohm: RFP-BBIP, RFN-BBIN), the 100 ohm source (Rsp + Rsn, floating,
* 1 Gohm to ground) driving tia_core with its bias; output v(outip, outin) with 0.53 pF loads.
* From the run: N_src (the source resistors' output noise), N_tot (all), the gain G = onoise/inoise,
* and so the simulation temperature T = N_src / (4 k R_s G^2).
*   F_static = 1 + (N_tot - N_src) / (N_src * 290 K / T)                    (IEEE source at 290 K)
* Harmonic folding, the stated factor: with 25 % pulses the I output takes the source at every odd
* LO harmonic n with weight 1/n, so the source noise at the output is sum(1/n^2) = pi^2/8 of the
* fundamental's, while the signal converts at 2 sqrt(2)/pi of the static gain (the window average
* of the RF cosine), which raises the internal noise referred to the source by the same pi^2/8.
*   F_DSB = (pi^2/8) F_static,   nf_db = 10 log10 F_DSB   (an estimate: 0.91 dB over the static NF)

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
let nrf = onoise_n.xc.xi.xf.xrfp.nr1^2 + onoise_n.xc.xi.xf.xrfn.nr1^2
let rfshare = 100*nrf/ntot
let gdb = 10*log10(g2)
echo "sim_temp_k = $&tk"
echo "gain_static_db = $&gdb"
echo "rf_noise_pct = $&rfshare"
echo "nf_static_db = $&nfs"
echo "nf_db = $&nf"
* output noise split of the I TIA, % of the total: pair, first-stage loads, R_B, source, rest
let npair = 0
foreach u a b c d e f g h i j
  let npair = npair + onoise_n.xc.xi.xo.xm1{$u}.nsg13_lv_pmos^2 + onoise_n.xc.xi.xo.xm2{$u}.nsg13_lv_pmos^2
end
let nload = 0
foreach u a b c d e
  let nload = nload + onoise_n.xc.xi.xo.xm3{$u}.nsg13_lv_nmos^2 + onoise_n.xc.xi.xo.xm4{$u}.nsg13_lv_nmos^2
end
foreach u a b c d e f
  let nload = nload + onoise_n.xc.xi.xo.xm3s{$u}.nsg13_lv_nmos^2 + onoise_n.xc.xi.xo.xm4s{$u}.nsg13_lv_nmos^2
end
let nrb = onoise_n.xc.xi.xf.xrbp.nr1^2 + onoise_n.xc.xi.xf.xrbn.nr1^2
let pairshare = 100*npair/ntot
let loadshare = 100*nload/ntot
let rbshare = 100*nrb/ntot
let srcshare = 100*nsrc/ntot
let restshare = 100 - pairshare - loadshare - rbshare - srcshare - rfshare
echo "pair_noise_pct = $&pairshare"
echo "load_noise_pct = $&loadshare"
echo "rb_noise_pct = $&rbshare"
echo "src_noise_pct = $&srcshare"
echo "rest_noise_pct = $&restshare"
.endc
.end
