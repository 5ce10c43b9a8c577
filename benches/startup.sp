Humiq startup: bias and tia_core from a VDD ramp of tramp_us
.param tramp_us=1
.param tstop_us={tramp_us + 3}

* supply ramp through 0.5 ohm
Vsup vsup 0 dc {vdd} pwl(0 0 0.2u 0 {0.2u + tramp_us*1u} {vdd})
Rsup vsup vdd 0.5
Vio vddio 0 {vddio}
Xb vdd 0 ibb vcm ibfb vref_n vref_p bias
* current probes between the blocks
Vmib ibc ibb 0
Vmbf ibfd ibfb 0
* test buffer's diode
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

.tran {tstop_us*0.25n} {tstop_us*1u}

.control
set wr_singlescale
set wr_vecnames
* healthy values, supply fully up
op
let ib = i(vmib)
let ib_buf = i(vmbf)
let vcm = v(vcm)
let cm_i = (v(oip) + v(oin))/2
let cm_q = (v(oqp) + v(oqn))/2
wrdata startup_ref.dat ib ib_buf vcm cm_i cm_q
let ib_ua = 1e6*ib
let ibuf_ua = 1e6*ib_buf
let supply_ma = -1e3*i(vsup)
echo "ib_ua = $&ib_ua"
echo "ib_buf_ua = $&ibuf_ua"
echo "supply_ma = $&supply_ma"
run
let vdd = v(vdd)
let ib = i(vmib)
let ib_buf = i(vmbf)
let vcm = v(vcm)
let cm_i = (v(oip) + v(oin))/2
let cm_q = (v(oqp) + v(oqn))/2
wrdata startup.dat vdd ib ib_buf vcm cm_i cm_q
.endc
.end
