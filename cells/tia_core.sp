* tia_core: the I and Q TIAs and the one PMOS mirror bank that biases both, drawn as one core
.include cells/tia.sp

.subckt tia_bank ib vbias vdd vss
* bank diode
* Two 10u/1u units at the tails' L, so that the diode and the tail units of I and Q share one
* common-centroid array; each 80u/1u tail unit mirrors it 4:1.
XMB0a vbias vbias vdd vdd sg13_lv_pmos w=10u l=1u ng=1
XMB0b vbias vbias vdd vdd sg13_lv_pmos w=10u l=1u ng=1

* line filter
* 2 kohm rppd between the long ib line from bias and the gate line keeps the line's wire load
* and its coupled noise off the mirror gate.
XRIB ib vbias vss rppd w=1u l=7.6u

* 0.5 pF to VDD holds the line against the outputs' kickback. No more: the 40 uA diode current
* slews the whole line at power-up (start-up 0.32 us at cold, 0.1 us ramp, startup).
XCVB vdd vbias cap_cmim w=18.3u l=18.3u
.ends tia_bank

.subckt tia_core bbip bbin bbqp bbqn outip outin outqp outqn ib vbias vcm tst vdd vss
Xbank ib vbias vdd vss tia_bank
XI bbip bbin outip outin vbias vcm tst vdd vss tia
XQ bbqp bbqn outqp outqn vbias vcm tst vdd vss tia
.ends tia_core
