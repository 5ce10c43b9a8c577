* buf_wake: test buffer woken with the mux already on vin; wake_err_mv at t0 + 2 us
* The run starts from the operating point with buf_en low (the buffer parked: bias lines and output
* gates at their off rails, output high impedance, pulled to ground by the tester's 10 kohm) and sel1
* on, in1 at vin through 1 kohm. At t0 = 100 ns buf_en rises through 1 kohm with a 100 ps edge;
* wake_err_mv = v(out) - vin, in mV, signed, 2 us later. iddio_off_ua is the VDDIO current while off.
* ib_buf comes from the bias block itself (cells/bias.sp, about 5.6 uA at tt); it keeps sinking
* while the buffer is off.
.param vin=0.6
VDD vdd 0 {vdd}
VIO vddio 0 {vddio}
* mux inputs: in1 at vin, in0/in2/in3 at 0.3 V (TIA outputs), 1 kohm each; in4..in7 are the bias
* block's vcm, vref_n, vref_p and the bank gate
VS1 s1 0 {vin}
RS1 s1 in1 1k
VSR sr 0 0.3
RS0 sr in0 1k
RS2 sr in2 1k
RS3 sr in3 1k
* sel1 on from the start, the others low; all through 1 kohm
VSEL1 q1 0 {vdd}
RSEL1 q1 sel1 1k
RSEL0 sel0 0 1k
RSELL sel2 0 1k
RSEL3 sel3 0 1k
RSEL4 sel4 0 1k
RSEL5 sel5 0 1k
RSEL6 sel6 0 1k
RSEL7 sel7 0 1k
* buf_en rises at t0 through 1 kohm
VEN ens 0 pulse(0 {vdd} 100n 100p 100p 10u 20u)
REN ens en 1k
* the bias block (cells/bias.sp) sinks ib_buf; its TIA-bank sink is loaded by a stand-in for
* tia_core's bank diode (lv PMOS 40u/1u, as drawn there)
XBIAS vdd 0 ibt vcm ib vref_n vref_p bias
XIBD ibt ibt vdd vdd sg13_lv_pmos w=40u l=1u ng=4
XMUX in0 in1 in2 in3 vcm vref_n vref_p ibt sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 bin vdd 0 tmux
XBUF bin out en ib vddio vdd 0 testbuf
* tester
RL out 0 10k
CL out 0 20p
.control
save v(out) v(s1) i(vio)
tran 2n 2.1u
meas tran ioff find i(vio) at=90n
meas tran vo find v(out) at=2.1u
meas tran vi find v(s1) at=2.1u
let err = 1000*(vo - vi)
let ioffua = -1e6*ioff
echo "wake_err_mv = $&err"
echo "iddio_off_ua = $&ioffua"
.endc
.end
