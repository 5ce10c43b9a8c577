# Humiq datasheet

Humiq is a 1 GHz mixer-first I/Q receiver front end for a low-power radio SoC, in IHP SG13G2 at 1.2 V.
A differential 4-path passive mixer, driven by 25 % LO pulses that are retimed by the 2 GHz clock, feeds
two fully differential transimpedance amplifiers. I/Q matching is held to 0.3 dB and 2 degrees without
calibration, so the baseband can demodulate 16-QAM with no image correction. A self-test sequencer, an
8:1 test multiplexer and a buffer on the 3.3 V I/O supply let a production tester read the channel
outputs and the bias nodes at one pin.

## Block diagram

```
 CLKP,CLKN 2 GHz ---+   LO_EN
                     |     |
              +------v-----v-------------------------------+
              | lo_gen  CLKP and CLKN buffers, /2 divider,  |
              |         retiming AND, inverter drivers      |
              +--lo0-----lo90-----lo180-----lo270----------+
                  |       |        |         |
 RFP ---+   +-----v-------v--------v---------v----+        +----------------------------+
 100 ohm|-->| mixer  8 NMOS switches, C_BB1       |--BBI-->| tia_core  TIA-I, TIA-Q     |--> OUTIP, OUTIN
 RFN ---+   |                                     |--BBQ-->| R_B, C_BB2, Miller OTA,    |--> OUTQP, OUTQN
            +-------------------------------------+        | R_F||C_F, CMFB, TST short  |
                                                           +----------------------------+
 +-------------------------+  IB, VCM                                 ^
 | bias  beta multiplier,  |--------------------------------------------+
 | start-up, VCM, IB_BUF   |---- IB_BUF ---------------+
 +-------------------------+                           |
 OUTIP..OUTQN, VCM, VREF_N, VREF_P, VBIAS --> tmux 8:1 --v--> testbuf (VDDIO) --> ATEST
                                               SEL[7:0]       BUF_EN
 seq (CLK10M, RST_N, START) --> LO_EN, TST, BUF_EN, SEL[7:0], STROBE, DONE
```

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| RFP, RFN | input | RF, DC at VCM | differential RF input, 100 ohm; must be AC-coupled or floating (a balun's secondary), because the pins sit at VCM through the switches |
| CLKP, CLKN | input | VDD | differential 2 GHz clock, rail to rail; the LO is 1 GHz |
| OUTIP, OUTIN | output | VDD | differential I baseband output; the CMFB sets its common mode near VCM, and at fast transistors and 85 C it sits below VCM (row tia_cm_fast_hot) |
| OUTQP, OUTQN | output | VDD | differential Q baseband output, common mode as OUTIP and OUTIN |
| ATEST | output | VDDIO | test buffer output; high impedance while BUF_EN is low |
| CLK10M | input | VDD | 10 MHz sequencer clock |
| RST_N | input | VDD | asynchronous reset of the sequencer, active low |
| START | input | VDD | starts a self-test run on its rising edge |
| STROBE | output | VDD | high for the one CLK10M cycle in which the tester samples ATEST |
| DONE | output | VDD | high from the end of a self-test run until the next run starts |
| LO_EN, TST, BUF_EN, SEL[7:0] | internal | VDD | driven by the sequencer (see Self-test) |
| VDD | supply | | core supply, 1.2 V |
| VDDIO | supply | | I/O supply for the test buffer, 3.3 V |
| VSS | supply | | ground |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| core supply VDD | 1.08 | 1.2 | 1.32 | V |
| I/O supply VDDIO | 3.0 | 3.3 | 3.6 | V |
| ambient temperature | -20 | 27 | 85 | C |
| clock frequency (CLKP, CLKN) | | 2.0 | | GHz |
| clock duty cycle at the CLKP/CLKN crossing | 49.5 | 50 | 50.5 | % |
| CLKP/CLKN skew | -5 | 0 | 5 | ps |
| clock edges (0 to 100 % ramps), 50 ohm source per side | | 30 | | ps |
| CLK10M frequency | | 10 | | MHz |
| RF source impedance, differential | | 100 | | ohm |
| load on each baseband output | | 0.5 | | pF |
| load on ATEST | | 20 pF parallel 10 kohm | | |

The clock limits follow from the section Clock requirements. The duty cycle allowance keeps the gain
imbalance within its budget at tt only.

## Electrical characteristics

The table is written by doc/tables.py from the records of one sign-off run, named above it. Every row is
judged at the corners tt (tt, 1.2 V, 27 C, VDDIO 3.3 V), slow (ss, 1.08 V, 85 C, passives wcs, VDDIO
3.0 V), cold (ss, 1.08 V, -20 C, passives wcs, VDDIO 3.0 V) and fast (ff, 1.32 V, -20 C, passives bcs,
VDDIO 3.6 V) unless its where column says otherwise; "worst" is the worst value over those
corners. The basis says whether a figure comes from the schematic, from tia_core's extracted layout in
place of its schematic, or from the model. Rows marked stretch gate nothing.

<!-- electrical table: written by doc/tables.py from a sign-off run; not edited by hand -->

Run: `.ci/run` through `make test` in a fresh clone of commit 2c85490 with an empty HOME, 2026-12-22, 17:55 to 18:10 UTC (signoff run of signoff/humiq.toml and signoff/tia_core.toml, both SIGNOFF PASS).

| row | parameter | limit | typical (tt) | worst | where | basis | status |
|---|---|---|---|---|---|---|---|
| conv_gain | Conversion gain, available source voltage to differential I output, 10 MHz IF | >= 15 dB | 22.33 | 21.55 dB | slow | schematic, tia_core extracted | met |
| s11 | S11 against 100 ohm at 1.010 GHz, from incident and reflected waves | <= -8 dB | -19.4 | -13.33 dB | fast | schematic, tia_core extracted | met |
| tia_offset_sigma | TIA input-referred offset, sigma at 27 C | sigma <= 2 mV |  | 0.3112 mV | tt, sigma of 30 samples | schematic, tia_core extracted | met |
| buffer_error | Buffer error with three sigma of offset, settled 2 us into 20 pF and 10 kohm | 3sigma >= -5 and <= 5 mV |  | 1.176 mV | slow vin=0.1, 3sigma of 30 samples | schematic | met |
| power | Power at typical, receiving, buffer off | <= 20 mW | 17.23 | 17.23 mW | tt | schematic, tia_core extracted | met |
| rx_sideband_tt | Wanted over image sideband of I + jQ, whole receiver, typical | >= 20 dB | 81.87 | 81.87 dB | tt | schematic, tia_core extracted | met |
| rx_sideband | Wanted over image sideband of I + jQ, whole receiver | >= 20 dB | 81.87 | 78.36 dB | cold | schematic, tia_core extracted | met |
| tia_pm_dm | TIA differential-mode loop phase margin | >= 45 deg | 59.06 | 52.81 deg | cold | schematic, tia_core extracted | met |
| tia_pm_cm | TIA common-mode (CMFB) loop phase margin | >= 45 deg | 60.48 | 55 deg | cold | schematic, tia_core extracted | met |
| buf_pm | Test buffer loop phase margin into 20 pF and 10 kohm | >= 45 deg | 70.04 | 66.55 deg | cold | schematic | met |
| bias_startup | Bias start-up after the supply settles, fast and slow supply ramps | <= 2 us |  | 0.2983 us | cold tramp_us=0.1 | schematic, tia_core extracted | met |
| model_gain_agreement | Model conversion gain against the transistor receiver, same corner | <= 0.5 dB | 0.1709 | 0.2827 dB | slow | model against transistors | met |
| seq_failures | Sequencer self-checking bench failures | <= 0 | 0 | 0 | tt | RTL (Icarus) | met |
| seq_unknown_outputs | Sequencer outputs unknown after reset | <= 0 | 0 | 0 | tt | RTL (Icarus) | met |
| seq_setup_slack | Sequencer worst setup slack, slow and fast, 5 % derate | >= 0 ns | 77.81 | 77.81 ns | tt | routed netlist (OpenROAD) | met |
| seq_hold_slack | Sequencer worst hold slack, slow and fast, 5 % derate | >= 0 ns | 0.1 | 0.1 ns | tt | routed netlist (OpenROAD) | met |
| seq_route_violations | Sequencer routing violations after the stock flow | <= 0 | 0 | 0 | tt | routed netlist (OpenROAD) | met |
| rx_gain_imbalance | I/Q gain imbalance of the whole receiver, systematic at each corner | <= 0.3 dB (stretch) | 0.0005853 | 0.001559 dB | cold | schematic, tia_core extracted | met |
| rx_phase_imbalance | I/Q phase imbalance of the whole receiver, systematic at each corner | <= 2 deg (stretch) | 0.008391 | 0.009265 deg | cold | schematic, tia_core extracted | met |
| lo_gain_error_sigma | LO generator mismatch: I/Q gain error from pulse widths, sigma | sigma <= 0.1 dB (stretch) |  | 0.05831 dB | tt, sigma of 30 samples | schematic | met |
| lo_phase_error_sigma | LO generator mismatch: quadrature error of pulse centres, sigma | sigma <= 0.667 deg (stretch) |  | 0.311 deg | tt, sigma of 30 samples | schematic | met |
| path_gain_sigma | One switch-and-TIA path: gain at 10 MHz, sigma | sigma <= 0.0707 dB (stretch) |  | 0.01495 dB | tt, sigma of 30 samples | schematic, tia_core extracted | met |
| path_phase_sigma | One switch-and-TIA path: phase at 10 MHz, sigma | sigma <= 0.471 deg (stretch) |  | 0.1232 deg | tt, sigma of 30 samples | schematic, tia_core extracted | met |
| noise_figure | DSB noise figure, estimated from .noise of the TIA with switch and source resistance | <= 8 dB (stretch) | 7.687 | 9.087 dB | slow | schematic, tia_core extracted | missed (stretch, gates nothing) |
| evm_16qam | 16-QAM EVM from the model carrying each mismatch sample's imbalance | 3sigma <= 3 % (stretch) |  | 0.9249 % | tt, 3sigma of 30 samples | model | met |
| buf_wake | Buffer woken with the mux already on vin: error 2 us after buf_en rises | >= -5 and <= 5 mV |  | 0.0056 mV | slow | schematic | met |
| lo_nonoverlap | Least gap between adjacent LO pulses at the switch gates, through 0.7 V (VCM plus a switch Vth): never an overlap | >= 0 ps | 9.494 | 3.625 ps | fast | schematic | met |
| lo_skew_sensitivity | I/Q phase error per ps of CLKP/CLKN skew: the datasheet allows 5 ps, which then costs at most the 0.26 deg the phase budget leaves | <= 0.052 deg/ps | 0.03838 | 0.04162 deg/ps | cold | schematic | met |
| tia_recover | Both TIAs return to VCM from inputs and outputs at VDD (a supply glitch), bias running: time into the 5 % bands | <= 2 us | 0.168 | 0.1956 us | cold | schematic, tia_core extracted | met |
| tia_cm_fast_hot | TIA output common mode in self-test at fast transistors, low supply and 85 C, within the benches' window | >= 0.15 and <= 0.45 V |  | 0.2629 V | fast temp=85 vdd=1.08 | schematic, tia_core extracted | met |
| selftest | Self-test run through the sequencer: worst ATEST reading against the selected node at the end of each strobe cycle | >= -5 and <= 5 mV | 0.004979 | 0.004979 mV | tt | schematic, tia_core extracted | met |
| iq_gain_imbalance_db | worst corner plus three sigma of LO and path mismatch | <= 0.3 | | 0.1876 | goal | schematic, tia_core extracted | met |
| iq_phase_imbalance_deg | worst corner plus three sigma of LO and path mismatch | <= 2 | | 1.079 | goal | schematic, tia_core extracted | met |
| tia_core_offset_sigma | Input-referred offset sigma of the I TIA of the extracted core, inputs shorted by tst, 30 fixed-seed samples | sigma <= 2 mV |  | 0.2119 mV | tt, sigma of 30 samples | extracted | met |

<!-- end of electrical table -->

## Clock requirements

Every LO edge is taken from the 2 GHz clock: lo0 and lo180 are the CLKP high times and lo90 and lo270 the
CLKN high times. The divider only selects which pulse passes, so its own skew never reaches the I/Q
phase. Two properties of the clock do reach it. A duty cycle away from 50 % widens the I pulses and
narrows the Q pulses (or the reverse), which is gain imbalance. Skew between CLKP and CLKN moves the Q
pulse centres against the I centres, which is phase imbalance.

The whole receiver (rx deck, tt, tia_core extracted, the other blocks schematic) was run with each
clock error alone (`make clock`; run of 2026-12-22, 02:44 to 03:05 UTC):

| clock | gain imbalance | phase imbalance | sideband rejection | conversion gain |
|---|---|---|---|---|
| 50 %, no skew (the sign-off run of the electrical table) | 0.0005 dB | 0.009 deg | 81.8 dB | 22.33 dB |
| 49 % duty | 0.174 dB | 0.013 deg | 40.0 dB | 22.24 dB |
| 51 % duty | 0.175 dB | 0.030 deg | 39.9 dB | 22.42 dB |
| CLKN 5 ps late | 0.012 dB | 0.144 deg | 56.9 dB | 22.34 dB |
| CLKN 5 ps early | 0.011 dB | 0.162 deg | 56.3 dB | 22.33 dB |

At tt the gain imbalance grows by about 0.175 dB for each 1 % of duty error. Three sigma of the mismatch
of the LO generator and of the two paths take 0.188 dB of the 0.3 dB gain imbalance limit (30 samples at
tt, the sign-off run named in the electrical table), and the worst corner's own imbalance 0.002 dB. The
duty cycle is held to 50 +/- 0.5 %, which costs about 0.088 dB at tt, with 0.02 dB kept beside it. At slow
and cold, 0.5 % of duty error costs more than the 0.088 dB and the 0.02 dB together, so the allowance
keeps the gain imbalance within its budget at tt only. Skew costs about 0.03 deg a ps at tt and at most
0.052 deg a ps at any corner (row lo_skew_sensitivity), so 5 ps costs at most 0.26 deg of the 2 degree
phase limit.

## Power-up

No power-up sequence is needed. The bias block has its own start-up circuit, and the TIA bias currents
and VCM settle within 5 % after VDD settles, for supply ramps of 0.1 to 100 us, within the time of row
bias_startup. Both TIAs return to VCM from any state, bias running, within the time of row tia_recover.
The LO divider has no reset, and LO_EN is taken asynchronously, so the first and last LO pulse after
LO_EN changes may be a runt.

The sequencer must be reset (RST_N low for at least one CLK10M cycle) after VDD settles. In reset and
idle it holds the receiver in receive mode: LO_EN high, TST, BUF_EN and SEL low.

## Receive mode

In receive mode LO_EN is high, TST is low and the test path is off: SEL is all zero, so every
multiplexer gate is open, and BUF_EN is low, so the buffer is off and ATEST is high impedance. The RF tone at f_LO + f_IF appears at the outputs as I = cos and Q = sin of the IF, so
I + jQ carries +f_IF; a tone below the LO gives -f_IF.

## Self-test

A run of the self-test sequencer measures, through ATEST, the four TIA outputs with their inputs shorted
(the offset of each channel times the self-test noise gain), VCM, the bias references VREF_N and VREF_P,
and the gate of the TIA bias bank. It needs only CLK10M and START. The 2 GHz clock may stop while LO_EN is
low, because every LO phase is then held low (the self-test run below held CLKP low and CLKN high).

### Sequence

Cycle 0 is the CLK10M edge that first sees START high after it was low. The settling count N is a
parameter of the sequencer, 25 cycles (2.5 us) in this design.

| cycle | LO_EN | TST | BUF_EN | SEL | STROBE | DONE |
|---|---|---|---|---|---|---|
| idle | 1 | 0 | 0 | 0 | 0 | 0 after reset, 1 after a run |
| 0 | 1 | 1 | 0 | 0 | 0 | 0 |
| 1 to 25 (buffer wakes) | 0 | 1 | 1 | 0 | 0 | 0 |
| 26 + 26 k to 50 + 26 k (input k settles) | 0 | 1 | 1 | input k | 0 | 0 |
| 51 + 26 k (strobe of input k) | 0 | 1 | 1 | input k | 1 | 0 |
| 234 | 1 | 1 | 0 | 0 | 0 | 0 |
| 235 | 1 | 0 | 0 | 0 | 0 | 0 |
| 236 and later | 1 | 0 | 0 | 0 | 0 | 1 |

k runs from 0 to 7. TST closes one cycle before LO_EN falls and opens one cycle after LO_EN rises. The TIA
inputs are therefore shorted before the LO stops and until after it restarts, and the TIAs never see the
LO stop or start with their inputs open. The LO runs with the inputs shorted in cycles 0 and 234 (while
CLKP and CLKN run), and in those two cycles each LO pulse connects RFP and RFN across the closed TST
switches. A run takes 236 cycles (23.6 us). START must meet the setup time of the sequencer's flip-flops
to CLK10M. Holding START high, or pulsing it during a run, starts nothing; a new run needs START low for
at least one cycle and then high.

### Tester procedure

1. At 27 C, apply VDD at 1.2 V and VDDIO at 3.3 V, run CLK10M, hold RST_N low for at least one CLK10M
   cycle, and release it. CLKP and CLKN may stop once LO_EN has fallen (cycle 1); the self-test run had
   them running until then. Load ATEST with no more than 20 pF and no less than 10 kohm.
2. Hold START low over one rising CLK10M edge, then high. The first rising edge that sees it high is
   edge 0.
3. Sample ATEST while STROBE is high, in cycle 51 + 26 k for input k (k = 0 to 7), before the rising
   CLK10M edge 52 + 26 k at which STROBE falls. SEL moves to the next input at that edge, so a reading
   taken at or after it is not valid. Each input has then settled for almost 26 cycles (2.6 us).
4. Check that DONE is high from edge 236, and judge the eight readings against the limits below.

| step | read before edge | node | reads | tt | range over the corners | limit |
|---|---|---|---|---|---|---|
| 1 | 52 | OUTIP | I TIA output, inputs shorted | 0.2848 V | 0.2512 to 0.2935 V | 0.20 to 0.35 V |
| 2 | 78 | OUTIN | I TIA output, inputs shorted | 0.2848 V | 0.2512 to 0.2935 V | 0.20 to 0.35 V |
| 3 | 104 | OUTQP | Q TIA output, inputs shorted | 0.2848 V | 0.2512 to 0.2935 V | 0.20 to 0.35 V |
| 4 | 130 | OUTQN | Q TIA output, inputs shorted | 0.2848 V | 0.2512 to 0.2935 V | 0.20 to 0.35 V |
| 5 | 156 | VCM | common-mode reference | 0.2951 V | 0.2176 to 0.3171 V | 0.16 to 0.37 V |
| 6 | 182 | VREF_N | bias NMOS reference | 0.2569 V | 0.2471 to 0.3155 V | 0.19 to 0.37 V |
| 7 | 208 | VREF_P | bias PMOS reference | 0.6160 V | 0.4623 to 0.7783 V | 0.41 to 0.83 V |
| 8 | 234 | VBIAS | gate of the TIA tail bank | 0.6399 V | 0.5035 to 0.7870 V | 0.45 to 0.84 V |
| 2 - 1 | | OUTIN - OUTIP | I offset times the self-test noise gain | 0 | | within +/- 27 mV |
| 4 - 3 | | OUTQN - OUTQP | Q offset times the self-test noise gain | 0 | | within +/- 27 mV |

The tt and corner figures are the selftest bench's readings at tt, slow, cold and fast (`signoff sim
signoff/humiq.toml selftest --corner tt,slow,cold,fast`, 2026-12-22 at 03:17 UTC; tia_core extracted, the
other blocks schematic, no mismatch). The bench reads ATEST where the CLK10M edge that ends each STROBE
cycle crosses VDD/2, before SEL has moved, and every reading was within 0.0073 mV of its node at every
corner. The single-ended limits are the range over the corners widened by 50 mV at each end, for mismatch
and the buffer's own error (row buffer_error), so every corner's reading lies 50 mV or more inside them.
The procedure runs at the typical conditions (step 1), where the bench ran typical transistors only. The
limits do not cover the whole operating range. At fast transistors and 85 C, a crossing that none of the
four corners holds, a good part's VCM reading can exceed its upper limit (VDD 1.32 V) and its VREF_N
reading can fall below its lower limit (VDD 1.08 V).

The difference of two readings of one channel holds its offset times the self-test noise gain, which is
13.6 to 17.3 over the corners (model bench, tia_offset deck with its .ac), and the buffer's offset cancels
in it. 27 mV is 2 mV at the input at the lowest gain, the specification's limit for one sigma of offset
and seven times the sigma of this design (row tia_offset_sigma), so the difference limits screen gross
faults and not the normal spread.

Each select shares the charge on the multiplexer output and the buffer input with the node it selects.
At tt VREF_P was pulled by 179 mV, OUTIP (the first select, after the output was left open) by 65 mV
and VREF_N by 14 mV; every node was back within 0.01 mV of its final value 0.61 us after its select,
well inside the 2.6 us before the reading.

## Model

A real-number SystemVerilog model of the receiver (model/rx.sv, for Icarus) carries the conversion gain,
the IF pole, the I/Q imbalance, the offset and the noise of each path, with parameters taken from block
simulations at one corner. Its equations and parameters are set out in doc/model.md. The model bench
computes the conversion gain from those parameters and compares it with a whole-receiver transient at the
same corner (row model_gain_agreement). The 16-QAM EVM row runs the model with each mismatch sample's LO
and path imbalance, 1024 symbols at 20 MBd and -40 dBm, with the mean removed and no image correction.
The model's IF response follows one pole. It matches the transistors' magnitude within about 0.1 dB up to
60 MHz, while the transistor path has more phase above 10 MHz (-17.7 deg against -11.4 deg at 10 MHz).

## Plots

![I and Q outputs at tt](plots/rx_iq_tt.png)

![LO phases at tt](plots/lo_pulses_tt.png)

![IF response at tt, model against transistors](plots/if_response_tt.png)

![tia_core as drawn](plots/tia_core_layout.png)

The first three are drawn by doc/plots/make_plots.py from the rx, lo_mc and model records of the
sign-off run named in the electrical table (tt; tia_core extracted, lo_gen schematic). The drawn core is
drawn by layout/plot.py (`make layout-plot`): the I TIA above the bias bank, the Q TIA mirrored below
it, 300 by 726 um. In each TIA the input pair is five ABBA rows on a tail strap fed at the array's centre,
then the output stage and the ABBA first-stage loads, a row of C_C and R_Z, the tst gate, R_B and R_F, and
one row of C_BB2 and C_F pieces in ABBA order. The in, out and z nets run on TopMetal1 straps (drawn
hollow) and bb on a Metal3 strap beside R_B and the tst gate, with via arrays at every crossing; the supply
and bias ports are labelled at the bank, between the two TIAs. The effect of
the wiring resistance on gain, S11, noise figure and the loop margins is to be recorded by `make
rc-check` in doc/rc_check.md, which has not yet run to its end; every figure of this datasheet comes
from the capacitance-only extraction.
