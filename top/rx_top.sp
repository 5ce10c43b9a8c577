.subckt rx_top rfp rfn clkp clkn lo_en tst buf_en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ outip outin outqp outqn atest vdd vddio vss

XLO clkp clkn lo_en lo0 lo90 lo180 lo270 vdd vss lo_gen
XMIX rfp rfn lo0 lo90 lo180 lo270 bbip bbin bbqp bbqn vss mixer
XTIA bbip bbin bbqp bbqn outip outin outqp outqn ib vbias vcm tst vdd vss tia_core
XBIAS vdd vss ib vcm ib_buf vref_n vref_p bias
XMUX outip outin outqp outqn vcm vref_n vref_p vbias sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 tmux_out
+ vdd vss tmux
XBUF tmux_out atest buf_en ib_buf vddio vdd vss testbuf

* estimated wire loads, 0.1-0.2 fF/um of Metal2-4
* clock inputs 300 um, LO lines 150 um, baseband nets 100 um, TIA outputs to pins and mux, test line
XWCKP  clkp  vss cparasitic c=50f
XWCKN  clkn  vss cparasitic c=50f
XWLO0  lo0   vss cparasitic c=30f
XWLO90 lo90  vss cparasitic c=30f
XWLO180 lo180 vss cparasitic c=30f
XWLO270 lo270 vss cparasitic c=30f
XWBIP  bbip  vss cparasitic c=20f
XWBIN  bbin  vss cparasitic c=20f
XWBQP  bbqp  vss cparasitic c=20f
XWBQN  bbqn  vss cparasitic c=20f
XWOIP  outip vss cparasitic c=50f
XWOIN  outin vss cparasitic c=50f
XWOQP  outqp vss cparasitic c=50f
XWOQN  outqn vss cparasitic c=50f
XWTST  tmux_out vss cparasitic c=20f
.ends rx_top
