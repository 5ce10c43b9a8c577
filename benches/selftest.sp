Humiq selftest: the whole receiver through the self-test sequence, the sequencer in Icarus through d_cosim
.include top/rx_top.sp

* supplies
Vvdd   vdd   0 {vdd}
Vvddio vddio 0 {vddio}

* RF source with zero EMF, a balun's floating secondary
Vrfp sp  ctr 0
Vrfn ctr sn  0
Rctr ctr 0 1G
Rsp  sp rfp 50
Rsn  sn rfn 50

* 2 GHz clock, 30 ps edges, 420 periods; then CLKP rests low and CLKN high
* It stops 8 ns after the third clk10m edge (202 ns), at which lo_en falls.
Vckp ckp_s 0 pulse(0 {vdd} 0 30p 30p 220p 500p 420)
Vckn ckn_s 0 pulse({vdd} 0 0 30p 30p 220p 500p 420)
Rckp ckp_s clkp 50
Rckn ckn_s clkn 50

* tester: reset released at 1 ns, clk10m rising at 2 ns and every 100 ns, start rising between the first
* two edges; the sequencer takes the run at the second edge (102 ns)
Vclk10m clk10m 0 pulse(0 {vdd} 2n 100p 100p 49.9n 100n)
Vrst    rst_n  0 pwl(0 0 1n 0 1.1n {vdd})
Vstart  start  0 pwl(0 0 50n 0 50.1n {vdd} 150n {vdd} 150.1n 0)

* sequencer
Ain [clk10m rst_n start] [clk10m_d rst_n_d start_d] bridge_in
Aseq [clk10m_d rst_n_d start_d]
+ [lo_en_d tst_d buf_en_d sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d strobe_d done_d] seq_cosim
Aout [lo_en_d tst_d buf_en_d sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d strobe_d done_d]
+ [lo_en_a tst_a buf_en_a sel0_a sel1_a sel2_a sel3_a sel4_a sel5_a sel6_a sel7_a strobe_a done_a] bridge_out
* Bridge delays and edges are the kit's cells at tt: sg13g2_buf_2 takes 70 ps and gives 53/44 ps edges
* (10-90 %) into another and 10 fF, so 65/55 ps ramps; sg13g2_dfrbp_1 clock to Q is 200 ps.
.model bridge_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=70p fall_delay=70p
.model seq_cosim  d_cosim simulation="ivlng" sim_args=["selftest_seq.vvp"] delay=200p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=65p t_fall=55p

* output cells on VDD
Xlo_en  lo_en  lo_en_a  vdd 0 sg13g2_buf_2
Xtst    tst    tst_a    vdd 0 sg13g2_buf_2
Xbuf_en buf_en buf_en_a vdd 0 sg13g2_buf_2
Xsel0   sel0   sel0_a   vdd 0 sg13g2_buf_2
Xsel1   sel1   sel1_a   vdd 0 sg13g2_buf_2
Xsel2   sel2   sel2_a   vdd 0 sg13g2_buf_2
Xsel3   sel3   sel3_a   vdd 0 sg13g2_buf_2
Xsel4   sel4   sel4_a   vdd 0 sg13g2_buf_2
Xsel5   sel5   sel5_a   vdd 0 sg13g2_buf_2
Xsel6   sel6   sel6_a   vdd 0 sg13g2_buf_2
Xsel7   sel7   sel7_a   vdd 0 sg13g2_buf_2
Xstrobe strobe strobe_a vdd 0 sg13g2_buf_2
Xdone   done   done_a   vdd 0 sg13g2_buf_2

XDUT rfp rfn clkp clkn lo_en tst buf_en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ outip outin outqp outqn atest vdd vddio 0 rx_top

* next stage and tester loads
Cnip outip 0 0.5p
Cnin outin 0 0.5p
Cnqp outqp 0 0.5p
Cnqn outqn 0 0.5p
Cat  atest 0 20p
Rat  atest 0 10k

* divider start state
.ic v(xdut.xlo.ma)=0

.save v(clk10m) v(start) v(strobe) v(done) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)
+ v(atest) v(outip) v(outin) v(outqp) v(outqn) v(xdut.vcm) v(xdut.vref_n) v(xdut.vref_p) v(xdut.vbias) v(vdd)
.options reltol=1e-3 method=trap klu
.tran 1n 24u 0 20n

.control
* XSPICE would lower trtol to 1 for the whole circuit; the analog part keeps the default 7 of the other
* benches, which halves the CPU time of the clocked part
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
let vcm = v(xdut.vcm)
let vref_n = v(xdut.vref_n)
let vref_p = v(xdut.vref_p)
let vbias = v(xdut.vbias)
wrdata selftest.dat clk10m start strobe done sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ atest outip outin outqp outqn vcm vref_n vref_p vbias vdd
.endc
.end
