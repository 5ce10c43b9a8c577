Humiq lo_mc: lo_gen into the mixer switches, LO pulse widths, centres and gaps
.param tr_clk=30p tper=500p
VDD vdd 0 {vdd}
VSS vss 0 0
VCP cp_src 0 pulse(0 {vdd} 0 {tr_clk} {tr_clk} {tper/2-tr_clk} {tper})
VCN cn_src 0 pulse({vdd} 0 0 {tr_clk} {tr_clk} {tper/2-tr_clk} {tper})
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
* divider start state: a failed operating point would leave the latches metastable
.ic v(xlo.ma)=0
* Trapezoidal integration at reltol 1e-3 keeps widths and gaps within 0.12 ps of gear at 1e-4 in 71 % of
* its iterations.
.options reltol=1e-3 method=trap klu
.control
set num_threads=1
save v(lo0) v(lo90) v(lo180) v(lo270) v(vdd) i(VDD)
* two whole LO periods of every phase from the second lo0 pulse; lo_skew and the model bench's LO run
* take the same record
* The record starts at 1.2 ns to leave out the first lo0 pulse after lo_en, which is off by up to 0.016 dB
* and 0.07 deg (cold). The two periods from the second end by 4.0 ns at every corner (slow, lo_skew's
* late clock).
* Trapezoidal steps run at the 4 ps maximum throughout, and 5 ps would move a width by 0.14 ps (fast).
tran 0.5p 4.1n 1.2n 4p
* power over two whole LO periods
meas tran ivdd avg i(VDD) from=2n to=4n
meas tran vvdd avg v(vdd) from=2n to=4n
let lo_power_mw = -ivdd*vvdd*1e3
echo "lo_power_mw = $&lo_power_mw"
linearize v(lo0) v(lo90) v(lo180) v(lo270)
set wr_singlescale
set wr_vecnames
wrdata lo.dat v(lo0) v(lo90) v(lo180) v(lo270)
.endc
.end
