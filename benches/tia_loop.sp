Humiq tia_loop: TIA loop gain, differential and common mode, in three loadings

vdd vdd 0 {vdd}

* One copy of the path for each loading, mode and injection. The I TIA's outputs are opened inside the
* core (benches/opened.py), its OTA side on ports outip_ota and outin_ota, and a Tian probe joins them
* again (M. Tian et al., "Striving for small-signal stability", 2001).
.subckt tpath lo0 tst vdd vm=0 im=0 ph=0
Xb vdd 0 ib vcm ib_buf vref_n vref_p bias
Rbf ib_buf vdd 100k
Xm rfp rfn lo0 lg lg lg bbip bbin bbqp bbqn 0 mixer
Rlg lg 0 1k
Rsp rfp rc 50
Rsn rfn rc 50
Rsc rc 0 1g
Xc bbip bbin bbqp bbqn outp outn oqp oqn ib vbias vcm tst vdd 0 op on tia_core_open
Vip outp op dc 0 ac {vm} 0
Iip 0 outp dc 0 ac {im} 0
Vin outn on dc 0 ac {vm} {ph}
Iin 0 outn dc 0 ac {im} {ph}
* next stage and the mux's off input
XCLP outp 0 cparasitic c=0.53p
XCLN outn 0 cparasitic c=0.53p
XCLQP oqp 0 cparasitic c=0.53p
XCLQN oqn 0 cparasitic c=0.53p
.ends tpath

* receive: lo0 on to the source; LO off; tst on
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

* the whole cell, closed, to show that the opened copies bias as it does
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
* DM loop gain at 10 MHz in receive loading, grid point 200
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
