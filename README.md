# Humiq

Humiq is a 1 GHz mixer-first I/Q receiver front end in IHP SG13G2 at 1.2 V, for a low-power radio SoC. A
differential 4-path passive mixer with 25 % non-overlapping LO phases feeds two fully differential
transimpedance amplifiers; its main figure is I/Q matching without calibration, 0.3 dB and 2 degrees, so
that the baseband can demodulate 16-QAM with no image correction. Every LO edge is retimed by the 2 GHz
bench clock, so the divider's own skew never reaches the I/Q phase. A production tester reads the channel
outputs and bias nodes through an on-chip test multiplexer and a buffer on the 3.3 V I/O supply, stepped
by a self-test sequencer in SystemVerilog. A real-number model of the receiver carries gain, IF pole,
offset, noise and I/Q imbalance for records too long for the transistors. doc/datasheet.md is the
datasheet, with the clock's allowances and the tester procedure.

## Block diagram

```
 CLKP,CLKN 2 GHz ---+   LO_EN
 (50 ohm, real edges)|     |
              +------v-----v-------------------------------+
              | lo_gen  identical CLKP and CLKN buffers     |
              |         /2 static CMOS master-slave         |
              |         retiming AND: clk & select & LO_EN  |
              |         tapered inverter drivers            |
              +--lo0-----lo90-----lo180-----lo270----------+
                  |       |        |         |
 RFP ---+   +-----v-------v--------v---------v----+        +----------------------------+
 100 ohm|-->| mixer  8 NMOS switches, C_BB1       |--BBI-->| tia_core  TIA-I, TIA-Q     |--> OUTIP, OUTIN
 RFN ---+   |                                     |--BBQ-->| R_B, C_BB2, Miller OTA+Rz, |--> OUTQP, OUTQN
            +-------------------------------------+        | R_F||C_F, CMFB, tst short, |
                                                           | one common-centroid bias   |
 +-------------------------+  IB, VCM                      +----------------------------+
 | bias  beta multiplier,  |------------------------------------^
 | start-up, VCM, IB_BUF   |---- IB_BUF (hv sink) ---+
 +-------------------------+                         |
 OUTIP..OUTQN, VCM, bias nodes --> tmux 8:1 lv TG ---v--> testbuf (VDDIO, hv PMOS-in class AB) --> ATEST
                                   SEL[7:0] one-hot       BUF_EN through a level shifter
 seq (SystemVerilog, CLK10M, START): LO_EN, TST, BUF_EN, SEL[7:0], STROBE, DONE
```

## Results

The figures below come from `signoff run signoff/humiq.toml` and `signoff run signoff/tia_core.toml`, as
`make test` ran them through .ci/run in a fresh clone of commit 2c85490 with an empty HOME on 2026-12-22
(17:55 to 18:10 UTC): typical, slow, cold and fast corners, 30 fixed-seed mismatch samples where a row
asks for them, in ngspice 45 with the kit's models. tia_core is its drawn layout, extracted by Magic with
capacitance only and reduced to the schematic's unit devices (layout/reduce.py); every other block is its
schematic, with the estimated wire loads of top/rx_top.sp. Both verdicts were **SIGNOFF PASS**. "Worst" is
the worst value over the row's corners, with the corner in brackets. The datasheet's electrical table
(doc/datasheet.md) lists every row of the same run.

| row of the specification | limit | worst (where) | basis | status |
|---|---|---|---|---|
| conversion gain, available source voltage to differential I output | >= 15 dB | 21.55 dB (slow); 22.33 dB at tt | TIAs extracted | met |
| S11 against 100 ohm, from incident and reflected waves | <= -8 dB | -13.33 dB (fast); -19.40 dB at tt | TIAs extracted | met |
| TIA input-referred offset sigma at 27 C | <= 2 mV | 0.31 mV (tt, 30 samples) | TIAs extracted | met |
| the same, tia_core alone (core_offset, signoff/tia_core.toml) | <= 2 mV | 0.21 mV (tt, 30 samples) | extracted | met |
| I/Q gain imbalance, worst corner + 3 sigma of LO and path mismatch | <= 0.3 dB | 0.188 dB (goal iq_gain_imbalance_db) | TIAs extracted, LO schematic | met |
| I/Q phase imbalance, same basis | <= 2 deg | 1.08 deg (goal iq_phase_imbalance_deg) | TIAs extracted, LO schematic | met |
| buffer error with three sigma of offset, 0.1 V to VDD - 0.1 V | <= 5 mV | 1.18 mV (slow, vin 0.1 V) | schematic | met |
| power at typical, receiving, buffer off | <= 20 mW | 17.23 mW | TIAs extracted | met |
| wanted over image sideband of I + jQ, whole receiver | >= 20 dB | 78.4 dB (cold); 81.9 dB at tt | TIAs extracted | met |
| TIA loop phase margin, differential / common mode, three loadings | >= 45 deg | 52.8 / 55.0 deg (cold) | extracted | met (55 deg target missed by the differential loop; signoff/pending) |
| test buffer loop phase margin into 20 pF and 10 kohm | >= 45 deg | 66.6 deg (cold) | schematic | met |
| bias start-up after the supply settles, 0.1 and 100 us ramps | <= 2 us | 0.30 us (cold, 0.1 us ramp) | TIAs extracted | met |
| model conversion gain against the whole-receiver transient, same corner | <= 0.5 dB | 0.28 dB (slow); 0.17 dB at tt | model from block runs (TIAs extracted) against TIAs extracted | met |
| sequencer testbench failures / outputs unknown after reset | 0 / 0 | 0 / 0 | RTL in Icarus, around the model | met |
| sequencer slack at slow and fast with a 5 % derate, setup / hold | >= 0 ns | 77.81 / 0.10 ns | routed netlist, stock OpenROAD flow | met |
| sequencer routing violations | 0 | 0 | routed netlist | met |
| tia_core DRC, LVS (signoff/tia_core.toml) | zero errors, match | zero, match | drawn | met |
| stretch: DSB noise figure, estimated from .noise | <= 8 dB | 9.09 dB (slow); 7.69 dB at tt | TIAs extracted | missed at slow (gates nothing; signoff/pending) |
| stretch: 16-QAM EVM from the model, 3 sigma of 30 samples | <= 3 % | 0.92 % | model, each sample's LO and path runs | met |

The model's gain reads high at every corner: 22.50 against 22.33 dB at tt, 21.83 against 21.55 dB at
slow, 22.10 against 21.87 dB at cold and 22.41 against 22.25 dB at fast. Its equations and parameters are
in doc/model.md. Its one-pole IF response holds the transistors' magnitude within about 0.1 dB up to
60 MHz but has less phase above 10 MHz (plot below); the 16-QAM record reads each symbol after the pole has
settled, so that phase does not reach the EVM.

Parts of the imbalance goals: systematic gain and phase imbalance of the whole receiver 0.0016 dB and
0.0093 deg (cold); LO generator mismatch sigma 0.058 dB and 0.31 deg; one switch-and-TIA path sigma
0.015 dB and 0.123 deg (30 samples at tt each). With 300 samples on the core as drawn before its straps
(doc/crossings.md) the goals read 0.196 dB and 1.08 deg.

The noise figure is an estimate from .noise with the folding of the LO harmonics as a stated factor,
because ngspice has no periodic noise analysis; it reads 7.69 dB at tt, 7.80 at cold, 6.56 at fast and
9.09 at slow. At tt the output noise is the input pair 35 %, R_B 27 %, the source 22 %, the first-stage
loads 7 %, R_F 5 % and the rest 5 % (`make noise-split`, schematic).

The project's own rows, from the same run: the buffer woken with the mux already on its input is within
0.006 mV at 2 us (slow and cold; limit 5 mV); the LO pulses never overlap (least gap through 0.7 V: 3.6 ps,
fast); CLKP/CLKN skew moves the I/Q phase at most 0.042 deg a ps (cold; limit 0.052, so that 5 ps of skew
costs at most 0.26 deg); both TIAs leave a state with inputs and outputs at VDD within 0.20 us (cold;
limit 2 us); the TIA's output common mode in self-test at fast transistors, 1.08 V and 85 C, where the
quieter TIA first lost it, is 0.263 V (window 0.15 to 0.45 V); the self-test run, the whole receiver with
the sequencer in ngspice through d_cosim, read every node at ATEST within 0.005 mV of the node at tt
(limit 5 mV). The four planted faults were caught: the test buffer's Miller capacitors ten times too
small fail buf_pm; the second LO driver's n and p widths swapped widen the LO pulses that the model takes
into an overlap and fail lo_nonoverlap; a settling count one cycle short fails seq_failures; and the
input pair's well tied to VDD in layout/tia_core.py fails LVS.

Each block's shortest benches were also run once at the crossings of the corners (slow and cold; fast and
hot at low supply; passives against transistors), outside CI, with the results in doc/crossings.md; those
runs simulated the core as drawn before its straps, with the benches' earlier records, and were not run
again.

The clock: the retimed LO makes the I/Q phase independent of the divider's skew, but not of the clock's own
duty cycle nor of skew between CLKP and CLKN. At tt 1 % of duty error costs 0.175 dB of gain imbalance and
5 ps of skew 0.16 deg of phase imbalance (`make clock`), so the datasheet holds the clock to 50 +/- 0.5 %
and 5 ps. At slow and cold 0.5 % of duty error costs more than the datasheet keeps for it, so that
allowance keeps the gain imbalance within its budget at tt only.

![I and Q outputs at tt](doc/plots/rx_iq_tt.png)
![LO phases at tt](doc/plots/lo_pulses_tt.png)
![IF response at tt, model against transistors](doc/plots/if_response_tt.png)

These three plots are drawn by doc/plots/make_plots.py from the rx, lo_mc and model records of that run
(tt; tia_core extracted, lo_gen schematic). The drawn core below is drawn by layout/plot.py
(`make layout-plot`): the I TIA above the bias bank, the Q TIA mirrored below it. In each TIA the input
pair is five ABBA rows on a tail strap fed at the array's centre, then the output stage and the ABBA
first-stage loads, a row of C_C and R_Z, the tst gate, R_B and R_F, and one row of C_BB2 and C_F pieces in
ABBA order; the in, out and z nets run on TopMetal1 straps (drawn hollow) and bb on a Metal3 strap beside
R_B and the tst gate, with via arrays at every crossing. 300 by 726 um.
`make rc-check` simulates the core extracted with wire resistance against the capacitance-only netlist
and writes doc/rc_check.md. It has not yet run to its end: Magic's netlist with wire resistance, simulated
unreduced, had not finished one rx run in 57 CPU-minutes (signoff/pending, rc_check). From the same
extraction, layout/wires.py gives the wiring in series with the tst gate as 3.1 ohm, over the 2 % rule
(signoff/pending, tia_core_wiring).

![tia_core as drawn](doc/plots/tia_core_layout.png)

## Use

    make sim          # the whole receiver at the typical corner (signoff sim), its figures printed
    make test         # measurement tests, then `signoff run` on every configuration in signoff/, then the open list
    make layout       # tia_core's GDS (build/gds/tia_core.gds), drawn by layout/tia_core.py in KLayout
    make extracted    # its netlist: the sign-off's extraction, reduced by layout/reduce.py
    make layout-plot  # its picture, doc/plots/tia_core_layout.png
    make crossings    # each block's shortest benches at the crossings of crossings/humiq.toml (not in CI)
    make mismatch     # lo_mc, path_mc and tia_offset with 300 and 30 samples at tt (not in CI)
    make noise-split  # the noise shares of the schematic's devices (not in CI)
    make clock        # rx at tt with 49 % and 51 % clock duty and +-5 ps of CLKP/CLKN skew (not in CI)
    make rc-check     # tia_core with wire resistance against capacitance only, doc/rc_check.md (not in CI)

`make test` is what CI runs (.ci/run installs the Python packages into .venv in the clone first). It fails
on SIGNOFF FAIL or ERROR. The last line of `signoff run` decides: only **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that everything failing stands in signoff/pending, which `make test` prints.

## Tools it needs

- ngspice (45 here), with the kit's OSDI models;
- the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk/ihp-sg13g2`);
- KLayout (0.30 here), which draws tia_core with the kit's PCells;
- Icarus Verilog (13 here; .ci/run installs Debian's where none is on PATH), for the model, the
  sequencer's testbench and, through ngspice's d_cosim (ivlng), the self-test run;
- Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts with the ihp-sg13g2 platform under
  `$FLOW_HOME` (`/opt/orfs/flow`), for the sequencer's stock flow;
- `signoff`, the project's sign-off command (`signoff help`): it runs the benches at the corners of the
  specification with fixed-seed mismatch, holds each figure to the locked limits, and makes tia_core's
  DRC, LVS and extraction;
- Python 3 with numpy and pytest (requirements.txt; .ci/run installs them into .venv).

## Files

| folder | what |
|---|---|
| cells/ | one block a file, hand-written SPICE: lo_gen, mixer, tia (included by tia_core), tia_core, bias, tmux, testbuf |
| top/rx_top.sp | the whole receiver with estimated wire loads between the blocks; an include of the benches |
| benches/ | plain ngspice decks, one for each bench of the specification and of the project's own rows; opened.py runs a deck on tia_core with a net opened inside it (the loop probe and the noise-gain copy), netlist.py reads and flattens subcircuits; ngspice.py runs a deck that signoff's header and netlist complete; model.py, model_evm.py and blocks.py are the model's command benches and the block runs they share; cosim.py compiles the sequencer and runs the self-test deck |
| model/ | rx.sv, the real-number receiver model; rx_drive.sv, its driver in the model benches; tmux.sv and testbuf.sv, the multiplexer and buffer for the sequencer's testbench |
| logic/ | seq.sv, the self-test sequencer; seq_tb.sv, its self-checking testbench around the model; flow.py with config.mk and seq.sdc, the stock OpenROAD flow at the slow and fast corners |
| measure/ | the Python that turns a deck's record into figures (rx, lo, lo_skew, loop, startup, model, selftest) |
| layout/ | tia_core.py (the drawn core, from the kit's PCells), reduce.py (its extracted netlist for simulation: fingers checked and merged into the schematic's units, floating metal eliminated exactly), plot.py (its picture), wires.py and rc_check.py (the wiring in series with the core's devices and the rc check's table) |
| tests/ | pytest tests of measure/ on synthetic records, and of layout/reduce.py on small netlists; tests/cases holds generated bad records and the hand-written netlists, tests/faults the planted faults |
| signoff/ | humiq.toml (the receiver), tia_core.toml (the drawn core alone: DRC, LVS, core_offset), the locked limits (unchanged copies), pending |
| crossings/ | humiq.toml: the receiver's configuration with the crossing corners added, run by `make crossings` only; tia_core_rc.toml and humiq_rc.toml, the extraction with wire resistance and the receiver on it, run by `make rc-check` only |
| doc/ | datasheet.md (with tables.py, which writes its electrical table from a sign-off run), model.md (the model's equations and parameters), design_review.rst (the review table), failures.md (design failures, cause and fix), crossings.md (crossings and 300-sample mismatch), rx_runtime.md (the cost of the rx run), ci_cost.md (the CI budget and each bench's CPU time), plots/ |

## CI time

CI must land within 120 minutes on a 2-core machine, and machines differ in speed, so its budget is a
ratio: the CPU-minutes that .ci/run prints at its end stay within 8.7 times those of the rx bench at tt on
commit ae5a641, measured on the same machine. On the machine of the run above that rx took 8.38
CPU-minutes (`signoff sim signoff/humiq.toml rx --corner tt -j 1` in a clone of ae5a641, timed by
/usr/bin/time on an idle machine), so the budget there is 72.9. The run above took 63.4 CPU-minutes and
14 minutes on 8 cores, against 123.2 for ae5a641 on the same machine. doc/ci_cost.md lists every bench's
share before and after, and what changed: rx settles for 40 ns at an 8 ps max step with KLU; the model
bench's receiver run stops after half an IF period; the LO runs use two LO periods at a 4 ps step under
their own tolerances; the buffer row's runs take a 50 ns step and find their operating point from
nodesets; the sequencer's flow routes at a placement density of 0.5. Each change kept its bench's
figures within 0.05 dB and 0.05 deg (doc/rx_runtime.md and doc/ci_cost.md). Eight whole-receiver
transients remain: rx at the four corners (5.8 CPU-minutes a corner in that run) and the model bench's
90 ns receiver run at the four.
