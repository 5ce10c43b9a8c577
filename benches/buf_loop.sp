Humiq buf_loop: test buffer loop gain into 20 pF || 10 kohm
.include cells/testbuf.sp
.param vin=0.6 vac=1 iac=0 vsel=0
VDD vdd 0 {vdd}
VIO vddio 0 {vddio}
* input through 1 kohm; vsel 0 for the margin, 1 and 2 for the gain near each end
VIN vins 0 {vsel == 1 ? 0.1 : (vsel == 2 ? vdd - 0.1 : vin)}
RIN vins in 1k
* enable through 1 kohm
VEN ens 0 {vdd}
REN ens en 1k
* bias, with a stand-in for the tia_core bank diode
XBIAS vdd 0 ibt vcm ib vref_n vref_p bias
XIBD ibt ibt vdd vdd sg13_lv_pmos w=40u l=1u ng=4
XA in fb x en ib vddio vdd 0 testbuf_amp
* Tian probe in the follower's feedback wire, the one wire that testbuf closes
VP x fb dc 0 ac {vac}
IP 0 x dc 0 ac {iac}
* tester load
RL x 0 10k
CL x 0 20p
.control
set wr_singlescale
set wr_vecnames
* mid input: the loop gain for the phase margin
ac dec 20 1m 1g
let v1x = v(x)
let i1 = i(vp)
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1m 1g
let loopgain = -1/(1 - 1/(2*(ac1.i1*v(x) - ac1.v1x*i(vp)) + ac1.v1x + i(vp)))
wrdata loop_pm_deg__load.dat loopgain
* output near 0.1 V
alterparam vsel=1
alterparam vac=1
alterparam iac=0
reset
ac dec 10 1m 10
let v1x = v(x)
let i1 = i(vp)
alterparam vac=0
alterparam iac=1
reset
ac dec 10 1m 10
let tlo = -1/(1 - 1/(2*(ac3.i1*v(x) - ac3.v1x*i(vp)) + ac3.v1x + i(vp)))
let aol_lo = db(tlo[0])
echo "aol_low_db = $&aol_lo"
* output near VDD - 0.1 V
alterparam vsel=2
alterparam vac=1
alterparam iac=0
reset
ac dec 10 1m 10
let v1x = v(x)
let i1 = i(vp)
alterparam vac=0
alterparam iac=1
reset
ac dec 10 1m 10
let thi = -1/(1 - 1/(2*(ac5.i1*v(x) - ac5.v1x*i(vp)) + ac5.v1x + i(vp)))
let aol_hi = db(thi[0])
echo "aol_high_db = $&aol_hi"
.endc
.end
