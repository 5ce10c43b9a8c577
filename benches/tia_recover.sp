Humiq tia_recover: both TIAs leave the state with inputs and outputs at VDD

* supplies up
Vsup vsup 0 dc {vdd}
Rsup vsup vdd 0.5
Vio vddio 0 {vddio}
Xb vdd 0 ibb vcm ibfb vref_n vref_p bias
Vmib ibc ibb 0
Vmbf ibfd ibfb 0
Xbd ibfd ibfd vddio vddio sg13_hv_pmos w=4u l=1u ng=1
Xc bbip bbin bbqp bbqn oip oin oqp oqn ibc vbias vcm tst vdd 0 tia_core
Rtst tst 0 1k
Xm rfp rfn lo lo lo lo bbip bbin bbqp bbqn 0 mixer
Rlo lo 0 1k
Rsp rfp rc 50
Rsn rfn rc 50
Rsc rc 0 1g
XL1 oip 0 cparasitic c=0.53p
XL2 oin 0 cparasitic c=0.53p
XL3 oqp 0 cparasitic c=0.53p
XL4 oqn 0 cparasitic c=0.53p

* stuck start: outputs, OTA inputs and baseband nodes at VDD
.ic v(oip)={vdd} v(oin)={vdd} v(oqp)={vdd} v(oqn)={vdd}
.ic v(xc.xi.inp)={vdd} v(xc.xi.inn)={vdd} v(xc.xq.inp)={vdd} v(xc.xq.inn)={vdd}
.ic v(bbip)={vdd} v(bbin)={vdd} v(bbqp)={vdd} v(bbqn)={vdd}
.tran 0.5n 2u

.control
set wr_singlescale
set wr_vecnames
op
let ib = i(vmib)
let ib_buf = i(vmbf)
let vcm = v(vcm)
let cm_i = (v(oip) + v(oin))/2
let cm_q = (v(oqp) + v(oqn))/2
wrdata startup_ref.dat ib ib_buf vcm cm_i cm_q
* the .op above ignores .ic; the transient starts from it
run
let vdd = v(vdd)
let ib = i(vmib)
let ib_buf = i(vmbf)
let vcm = v(vcm)
let cm_i = (v(oip) + v(oin))/2
let cm_q = (v(oqp) + v(oqn))/2
let cm_i_0 = cm_i[0]
echo "cm_start_v = $&cm_i_0"
wrdata startup.dat vdd ib ib_buf vcm cm_i cm_q
.endc
.end
