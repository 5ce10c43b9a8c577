* buf_loop: testbuf loop gain into 20 pF || 10 kohm, Tian probe in the follower's feedback wire
* The probe (Vp in series, Ip shunt) opens the wire between testbuf_amp's output and its inverting
* input, the one wire that cells/testbuf.sp closes to make testbuf. T is signed so that negative
* feedback reads positive and real at low frequency; PM = 180 + phase(T) at |T| = 1 (measure/loop.py).
* ib_buf comes from the bias block itself (cells/bias.sp, about 5.6 uA at tt).
* Prints aol_low_db and aol_high_db: |T| at 1 mHz with the output near 0.1 V and near VDD - 0.1 V,
* which for a unity feedback factor is the open-loop gain into 10 kohm.
* testbuf_amp, the open-loop amplifier inside cells/testbuf.sp, comes from that file itself.
.include cells/testbuf.sp
.param vin=0.6 vac=1 iac=0 vsel=0
VDD vdd 0 {vdd}
VIO vddio 0 {vddio}
* input from a 1 kohm source (a TIA output or a bias node through the mux)
* vsel: 0 at vin (the margin), 1 with the output near 0.1 V, 2 near VDD - 0.1 V (the gains)
VIN vins 0 {vsel == 1 ? 0.1 : (vsel == 2 ? vdd - 0.1 : vin)}
RIN vins in 1k
* enable through 1 kohm
VEN ens 0 {vdd}
REN ens en 1k
* the bias block (cells/bias.sp) sinks ib_buf; its TIA-bank sink is loaded by a stand-in for
* tia_core's bank diode (lv PMOS 40u/1u, as drawn there)
XBIAS vdd 0 ibt vcm ib vref_n vref_p bias
XIBD ibt ibt vdd vdd sg13_lv_pmos w=40u l=1u ng=4
XA in fb x en ib vddio vdd 0 testbuf_amp
* Tian probe: Vp from the driving side x to the sensing side fb, Ip into x.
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
