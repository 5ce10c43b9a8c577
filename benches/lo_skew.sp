Humiq lo_skew: I/Q phase error of lo_gen per ps of CLKP/CLKN skew
.param tr_clk=30p tper=500p skew_ps=2 tbase=20p
VDD vdd 0 {vdd}
VSS vss 0 0
VCP cp_src 0 pulse(0 {vdd} {tbase} {tr_clk} {tr_clk} {tper/2-tr_clk} {tper})
VCN cn_src 0 pulse({vdd} 0 {tbase+skew_ps*1e-12} {tr_clk} {tr_clk} {tper/2-tr_clk} {tper})
RCP cp_src clkp 50
RCN cn_src clkn 50
VEN en_src 0 pulse(0 {vdd} 100p 100p 100p 1 2)
REN en_src lo_en 1k
XLO clkp clkn lo_en lo0 lo90 lo180 lo270 vdd vss lo_gen
XMX rfp rfn lo0 lo90 lo180 lo270 bbip bbin bbqp bbqn vss mixer
VCM vcm 0 0.3
RRP vcm rfp 50
RRN vcm rfn 50
RBIP vcm bbip 1k
RBIN vcm bbin 1k
RBQP vcm bbqp 1k
RBQN vcm bbqn 1k
XW0 lo0 vss cparasitic c=30f
XW90 lo90 vss cparasitic c=30f
XW180 lo180 vss cparasitic c=30f
XW270 lo270 vss cparasitic c=30f
* divider start state
.ic v(xlo.ma)=0
* lo_mc's integration, which moves the slope by under 0.0015 deg/ps against gear at reltol 1e-4
.options reltol=1e-3 method=trap klu
.control
set num_threads=1
save v(lo0) v(lo90) v(lo180) v(lo270)
set wr_singlescale
set wr_vecnames
* CLKN late by 2 ps, then early by 2 ps, each on lo_mc's record
alterparam skew_ps = 2
reset
tran 0.5p 4.1n 1.2n 4p
linearize v(lo0) v(lo90) v(lo180) v(lo270)
wrdata lo_late.dat v(lo0) v(lo90) v(lo180) v(lo270)
alterparam skew_ps = -2
reset
tran 0.5p 4.1n 1.2n 4p
linearize v(lo0) v(lo90) v(lo180) v(lo270)
wrdata lo_early.dat v(lo0) v(lo90) v(lo180) v(lo270)
.endc
.end
