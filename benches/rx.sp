Humiq rx: the whole receiver in receive mode, 1.010 GHz at -40 dBm available from 100 ohm
.include top/rx_top.sp

* -40 dBm available on 100 ohm: 6.32 mV rms of EMF
.param emf_pk = 8.944m
.param frf = 1.010G

* supplies
Vvdd   vdd   0 {vdd}
Vvddio vddio 0 {vddio}

* RF source, a balun's floating secondary; Vsense reads the current into RFP
Vrfp sp  ctr sin(0 {emf_pk/2} {frf})
Vrfn ctr sn  sin(0 {emf_pk/2} {frf})
Rctr ctr 0 1G
Rsp  sp rp_s 50
Vsense rp_s rfp 0
Rsn  sn rfn 50

* 2 GHz clock, 30 ps edges; duty of CLKP at its mid-swing, skew > 0 makes CLKN late
.param duty=0.5 skew=0
Vckp ckp_s 0 pulse(0 {vdd} {max(-skew, 0)} 30p 30p {duty*500p - 30p} 500p)
Vckn ckn_s 0 pulse({vdd} 0 {max(skew, 0)} 30p 30p {duty*500p - 30p} 500p)
Rckp ckp_s clkp 50
Rckn ckn_s clkn 50

* receive mode
Vloen loen_s 0 {vdd}
Rloen loen_s lo_en 1k
Vctl0 ctl0 0 0
Rtst  ctl0 tst 1k
Rbufen ctl0 buf_en 1k
Rsel0 ctl0 sel0 1k
Rsel1 ctl0 sel1 1k
Rsel2 ctl0 sel2 1k
Rsel3 ctl0 sel3 1k
Rsel4 ctl0 sel4 1k
Rsel5 ctl0 sel5 1k
Rsel6 ctl0 sel6 1k
Rsel7 ctl0 sel7 1k

XDUT rfp rfn clkp clkn lo_en tst buf_en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ outip outin outqp outqn atest vdd vddio 0 rx_top

* next stage and tester loads
Cnip outip 0 0.5p
Cnin outin 0 0.5p
Cnqp outqp 0 0.5p
Cnqn outqn 0 0.5p
Cat  atest 0 20p
Rat  atest 0 10k

* divider start state
.ic v(xdut.xlo.ma)=0

.save v(sp) v(sn) v(rfp) v(rfn) i(vsense) v(outip) v(outin) v(outqp) v(outqn) v(vdd) v(vddio) i(vvdd) i(vvddio)
* 40 ns of settling, then two IF periods; trapezoidal steps of at most 8 ps hold S11 at reltol 1e-3
* (doc/rx_runtime.md)
.options reltol=1e-3 method=trap klu
.tran 1p 240n 40n 8p

.control
set wr_singlescale
set wr_vecnames
run
let emf = v(sp) - v(sn)
let vport = v(rfp) - v(rfn)
let iport = i(vsense)
let outi = v(outip) - v(outin)
let outq = v(outqp) - v(outqn)
let ivdd = -i(vvdd)
let ivddio = -i(vvddio)
wrdata rx.dat emf vport iport outi outq outip outin outqp outqn vdd ivdd vddio ivddio
.endc
.end
