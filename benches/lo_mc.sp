lo_mc: lo_gen driving the mixer switches, pulse widths and centres at the switch gates
* Clocks: 2 GHz, rail to rail, 30 ps edges, 50 % duty, 50 ohm per side. lo_en through 1 kohm, 100 ps edge.
* Mixer as the load, its RF and BB nodes held at VCM = 0.3 V (50 ohm on RF, 1 kohm on BB).
* Each LO line carries an estimated 30 fF of wire (cparasitic): about 300 um of route to the switch row.
* The divider starts from xlo.ma = 0 (.ic): a failed operating point would leave the latches metastable.
* 2.45 to 7.7 ns is saved (0.25 ps after linearize): the divider has started by then, and whichever
* state it started in, 5.25 LO periods hold four whole periods of all four phases after an lo0 pulse,
* as measure/lo.py needs. Power is taken over four whole LO periods, 2.55 to 6.55 ns.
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
.ic v(xlo.ma)=0
.control
set num_threads=1
tran 0.25p 7.7n 2.45n 1p
* lo_gen power over the last four whole LO periods (the mixer's gates are its load)
meas tran ivdd avg i(VDD) from=2.55n to=6.55n
meas tran vvdd avg v(vdd) from=2.55n to=6.55n
let lo_power_mw = -ivdd*vvdd*1e3
echo "lo_power_mw = $&lo_power_mw"
linearize v(lo0) v(lo90) v(lo180) v(lo270)
set wr_singlescale
set wr_vecnames
wrdata lo.dat v(lo0) v(lo90) v(lo180) v(lo270)
.endc
.end
