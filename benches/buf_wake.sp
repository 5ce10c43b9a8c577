Humiq buf_wake: test buffer woken with the mux already on vin
.param vin=0.6
VDD vdd 0 {vdd}
VIO vddio 0 {vddio}
* mux inputs
VS1 s1 0 {vin}
RS1 s1 in1 1k
VSR sr 0 0.3
RS0 sr in0 1k
RS2 sr in2 1k
RS3 sr in3 1k
* sel1 on from the start
VSEL1 q1 0 {vdd}
RSEL1 q1 sel1 1k
RSEL0 sel0 0 1k
RSELL sel2 0 1k
RSEL3 sel3 0 1k
RSEL4 sel4 0 1k
RSEL5 sel5 0 1k
RSEL6 sel6 0 1k
RSEL7 sel7 0 1k
* buf_en rises at 100 ns
VEN ens 0 pulse(0 {vdd} 100n 100p 100p 10u 20u)
REN ens en 1k
* bias, with a stand-in for the tia_core bank diode
XBIAS vdd 0 ibt vcm ib vref_n vref_p bias
XIBD ibt ibt vdd vdd sg13_lv_pmos w=40u l=1u ng=4
XMUX in0 in1 in2 in3 vcm vref_n vref_p ibt sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 bin vdd 0 tmux
XBUF bin out en ib vddio vdd 0 testbuf
* tester
RL out 0 10k
CL out 0 20p
.control
save v(out) v(s1) i(vio)
* 50 ns max step, as the buf bench's
tran 2n 2.1u 0 50n
meas tran ioff find i(vio) at=90n
meas tran vo find v(out) at=2.1u
meas tran vi find v(s1) at=2.1u
let err = 1000*(vo - vi)
let ioffua = -1e6*ioff
echo "wake_err_mv = $&err"
echo "iddio_off_ua = $&ioffua"
.endc
.end
