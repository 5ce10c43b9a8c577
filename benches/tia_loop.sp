* tia_loop: TIA loop gain, differential and common mode, in receive, LO-off and tst loading.
* Tian probe (Tian et al., 2001, "Striving for small-signal stability") at the OTA output: a series
* 0 V source between tia_ota's output (op/on) and tia_fb's output node (outp/outn, which carries
* R_F, C_F, the CM sense and the load), and a 0 A current source into the load side. One copy of the
* path for each loading, mode (DM: the n-side probe in antiphase; CM: in phase) and injection
* (voltage or current), so one .ac serves all twelve. Each copy has its own bias, bank, mixer and a
* loaded Q TIA, as tia_core has them. T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(op)/v(outp) with the
* voltage probe, Ti = i/(1 - i), i the current through the voltage probe with the current probe.
* Loads: each output 0.5 pF next stage plus 30 fF of the test mux's off input (cparasitic).
* Receive: lo0 held on through 1 kohm, RFP-BBIP and RFN-BBIN on to a floating 100 ohm source
* (centre to ground through 1 Gohm); LO off: all four phases low; tst: LO off and tst high.

vdd vdd 0 {vdd}

.subckt tpath lo0 tst vdd vm=0 im=0 ph=0
Xb vdd 0 ib vcm ib_buf vref_n vref_p bias
Rbf ib_buf vdd 100k
Xbank ib vbias vdd 0 tia_bank
Xm rfp rfn lo0 lg lg lg bbip bbin bbqp bbqn 0 mixer
Rlg lg 0 1k
Rsp rfp rc 50
Rsn rfn rc 50
Rsc rc 0 1g
Xfi bbip bbin inp inn outp outn ocm tst vdd 0 tia_fb
Xoi inp inn op on ocm vbias vcm vdd 0 tia_ota
Vip outp op dc 0 ac {vm} 0
Iip 0 outp dc 0 ac {im} 0
Vin outn on dc 0 ac {vm} {ph}
Iin 0 outn dc 0 ac {im} {ph}
XCLP outp 0 cparasitic c=0.53p
XCLN outn 0 cparasitic c=0.53p
XQ bbqp bbqn oqp oqn vbias vcm tst vdd 0 tia
XCLQP oqp 0 cparasitic c=0.53p
XCLQN oqn 0 cparasitic c=0.53p
.ends tpath

Rlo_on l0on vdd 1k
Rlo_of l0of 0 1k
Rts_of t_of 0 1k
Rts_on t_on vdd 1k
Xrx_dm_v l0on t_of vdd tpath vm=1 im=0 ph=180
Xrx_dm_i l0on t_of vdd tpath vm=0 im=1 ph=180
Xrx_cm_v l0on t_of vdd tpath vm=1 im=0 ph=0
Xrx_cm_i l0on t_of vdd tpath vm=0 im=1 ph=0
Xlo_off_dm_v l0of t_of vdd tpath vm=1 im=0 ph=180
Xlo_off_dm_i l0of t_of vdd tpath vm=0 im=1 ph=180
Xlo_off_cm_v l0of t_of vdd tpath vm=1 im=0 ph=0
Xlo_off_cm_i l0of t_of vdd tpath vm=0 im=1 ph=0
Xtst_dm_v l0of t_on vdd tpath vm=1 im=0 ph=180
Xtst_dm_i l0of t_on vdd tpath vm=0 im=1 ph=180
Xtst_cm_v l0of t_on vdd tpath vm=1 im=0 ph=0
Xtst_cm_i l0of t_on vdd tpath vm=0 im=1 ph=0

* The whole tia_core in the same LO-off loading, closed: its output CM is compared with the split
* copies' (tia_ota + tia_fb) to show that the probed copies bias as the cell does.
Xrb vdd 0 rib rvcm rib_buf rvn rvp bias
Rrbf rib_buf vdd 100k
Xrm rrfp rrfn l0of rlg rlg rlg rbip rbin rbqp rbqn 0 mixer
Rrlg rlg 0 1k
Rrsp rrfp rrc 50
Rrsn rrfn rrc 50
Rrsc rrc 0 1g
Xrc rbip rbin rbqp rbqn roip roin roqp roqn rib rvb rvcm t_of vdd 0 tia_core
XRL1 roip 0 cparasitic c=0.53p
XRL2 roin 0 cparasitic c=0.53p
XRL3 roqp 0 cparasitic c=0.53p
XRL4 roqn 0 cparasitic c=0.53p

.control
set wr_singlescale
set wr_vecnames
op
let dcm = 1000*(v(roip) - v(xlo_off_dm_v.outp))
echo "op_match_mv = $&dcm"
ac dec 50 1k 10g
foreach ld rx lo_off tst
  foreach md dm cm
    let tv = -v(x{$ld}_{$md}_v.op)/v(x{$ld}_{$md}_v.outp)
    let ia = v.x{$ld}_{$md}_i.vip#branch
    let ti = ia/(1 - ia)
    let loopgain = (tv*ti - 1)/(tv + ti + 2)
    wrdata loop_pm_{$md}_deg__{$ld}.dat loopgain
  end
end
* DM loop gain at 10 MHz in receive loading (path_mc's): grid point 200 of 50 a decade from 1 kHz.
let tv = -v(xrx_dm_v.op)/v(xrx_dm_v.outp)
let ia = v.xrx_dm_i.vip#branch
let ti = ia/(1 - ia)
let trx = (tv*ti - 1)/(tv + ti + 2)
let f10 = frequency[200]
let lg10 = mag(trx[200])
echo "f_check_hz = $&f10"
echo "loop_gain_10m = $&lg10"
.endc
.end
