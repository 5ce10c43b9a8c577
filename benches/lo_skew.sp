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
.control
set num_threads=1
let errs = vector(2)
let k = 0
* CLKN late by 2 ps, then early by 2 ps; phase error from the pulse centres at VDD/2
foreach sk 2 -2
  alterparam skew_ps = $sk
  reset
  tran 0.5p 5.6n 3n 1p
  meas tran vvdd avg v(vdd) from=3.2n to=5.2n
  let vh = vvdd/2
  meas tran r0 when v(lo0)=$&vh rise=1 from=3.2n
  meas tran f0 when v(lo0)=$&vh fall=1 from=$&r0
  meas tran r90 when v(lo90)=$&vh rise=1 from=$&r0
  meas tran f90 when v(lo90)=$&vh fall=1 from=$&r90
  meas tran r180 when v(lo180)=$&vh rise=1 from=$&r0
  meas tran f180 when v(lo180)=$&vh fall=1 from=$&r180
  meas tran r270 when v(lo270)=$&vh rise=1 from=$&r0
  meas tran f270 when v(lo270)=$&vh fall=1 from=$&r270
  let errs[k] = ((r90+f90+r270+f270)/2 - (r0+f0+r180+f180)/2)/2 - 250p
  let k = k + 1
end
let pos = errs[0]*360/1n
let neg = errs[1]*360/1n
let sens = (pos - neg)/4
let allow = 0.26/abs(sens)
echo "phase_err_pos_deg = $&pos"
echo "phase_err_neg_deg = $&neg"
echo "skew_sens_deg_per_ps = $&sens"
echo "skew_allow_ps = $&allow"
.endc
.end
