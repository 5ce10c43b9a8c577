* tia_core: the I and Q TIAs and the one PMOS mirror bank that biases both, drawn as one core.
* Ports (architecture.md): bbip bbin bbqp bbqn outip outin outqp outqn ib vbias vcm tst vdd vss
*   ib     bias's 40 uA sink pulls the bank diode's current out here
*   vbias  the bank's gate line (both TIAs' ibias), brought out for the test mux
.include cells/tia.sp

.subckt tia_bank ib vbias vdd vss
* Bank diode: 40u/1u as 4 units of 10u at the tails' L (each TIA's tail is 4 units of 80u/1u), so
* that the I and Q tails and the diode sit in one common-centroid array; 8:1 to each tail.
XMB0a vbias vbias vdd vdd sg13_lv_pmos w=10u l=1u ng=1
XMB0b vbias vbias vdd vdd sg13_lv_pmos w=10u l=1u ng=1
XMB0c vbias vbias vdd vdd sg13_lv_pmos w=10u l=1u ng=1
XMB0d vbias vbias vdd vdd sg13_lv_pmos w=10u l=1u ng=1
* 2 kohm rppd between the long ib line from bias and the gate line: keeps the line's wire load and
* its coupled noise off the mirror gate; 80 mV drop at 40 uA.
XRIB ib vbias vss rppd w=1u l=7.6u
* 0.5 pF from the gate line to VDD, beside about 10 pF of gate area on the line (both TIAs' tails,
* second-stage loads and CMFB tails): holds the line against the outputs' kickback. No more: the
* 40 uA diode current slews the whole line at power-up (start-up budget 0.3 us).
XCVB vdd vbias cap_cmim w=18.3u l=18.3u
.ends tia_bank

.subckt tia_core bbip bbin bbqp bbqn outip outin outqp outqn ib vbias vcm tst vdd vss
Xbank ib vbias vdd vss tia_bank
XI bbip bbin outip outin vbias vcm tst vdd vss tia
XQ bbqp bbqn outqp outqn vbias vcm tst vdd vss tia
.ends tia_core
