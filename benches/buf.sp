Humiq buf: test mux and buffer on, error 2 us after the select steps to vin
.param vin=0.6
.param vfar={vin < vdd/2 ? vdd - 0.1 : 0.1}
VDD vdd 0 {vdd}
VIO vddio 0 {vddio}
* mux inputs: in0 at the far end of the range, in1 at vin
VS0 s0 0 {vfar}
RS0 s0 in0 1k
VS1 s1 0 {vin}
RS1 s1 in1 1k
VSR sr 0 0.3
RS2 sr in2 1k
RS3 sr in3 1k
* select steps from sel0 to sel1 at 50 ns
VSEL0 q0 0 pulse({vdd} 0 50n 100p 100p 10u 20u)
RSEL0 q0 sel0 1k
VSEL1 q1 0 pulse(0 {vdd} 50n 100p 100p 10u 20u)
RSEL1 q1 sel1 1k
RSELL sel2 0 1k
RSEL3 sel3 0 1k
RSEL4 sel4 0 1k
RSEL5 sel5 0 1k
RSEL6 sel6 0 1k
RSEL7 sel7 0 1k
* enable
VEN ens 0 {vdd}
REN ens en 1k
* bias, with a stand-in for the tia_core bank diode
XBIAS vdd 0 ibt vcm ib vref_n vref_p bias
XIBD ibt ibt vdd vdd sg13_lv_pmos w=40u l=1u ng=4
XMUX in0 in1 in2 in3 vcm vref_n vref_p ibt sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 bin vdd 0 tmux
XBUF bin out en ib vddio vdd 0 testbuf
* tester
RL out 0 10k
CL out 0 20p
* operating point guess
* From zero, Newton overflows to NaN and ngspice falls back to gmin stepping, which cost more
* iterations than the transient. These nodes, held only until the first solution and then released, let
* the direct solution converge in most runs. The answer does not depend on them.
.nodeset v(ib)={vddio-1.05} v(xbuf.xamp.nbx)=1.0 v(xbuf.xamp.vcn)=1.15 v(xbuf.xamp.fbx)=0.29
+ v(xbuf.xamp.vabn)=1.56 v(xbuf.xamp.vbt)={vddio-1.05} v(xbuf.xamp.vcp)={vddio-1.33}
+ v(xbuf.xamp.vabp)={vddio-1.93} v(xbuf.xamp.f1)=0.36 v(xbuf.xamp.f2)=0.36 v(xbuf.xamp.gn)=0.67
+ v(xbuf.xamp.d1)={vddio-0.97} v(xbuf.xamp.gp)={vddio-0.81} v(out)={vfar}
.nodeset v(vref_n)=0.27 v(vref_p)={vdd-0.57}
.control
save v(out) v(s1)
* The max step is 50 ns: the output settles within 1 us, and against a 2 ns step the error of every
* run of the row moved by at most 0.1 uV.
tran 2n 2.05u 0 50n
meas tran vo find v(out) at=2.05u
meas tran vi find v(s1) at=2.05u
let err = 1000*(vo - vi)
echo "err_mv = $&err"
.endc
.end
