# Humiq

Humiq is a 1 GHz mixer-first I/Q receiver front end in IHP SG13G2 at 1.2 V, for a low-power radio SoC. A
differential 4-path passive mixer with 25 % non-overlapping LO phases feeds two fully differential
transimpedance amplifiers; its main figure is I/Q matching without calibration, 0.3 dB and 2 degrees, so
that the baseband can demodulate 16-QAM with no image correction. Every LO edge is retimed by the 2 GHz
bench clock, so the divider's own skew never reaches the I/Q phase. A production tester reads the channel
outputs and bias nodes through an on-chip test multiplexer and a buffer on the 3.3 V I/O supply.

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
```

## Results

All figures below come from simulations of the **schematic** (no block is drawn yet) in ngspice 45 with
the kit's models, made by `signoff run signoff/humiq.toml` (the whole sign-off: typical, slow, cold and fast
corners, 30 fixed-seed mismatch samples where the row asks for them), as `make test` ran it through .ci/run
in a fresh clone on 2026-12-21; its verdict was SIGNOFF OPEN, every failing row standing in signoff/pending. "Worst" is the worst value over the
row's corners, with the corner in brackets. Nothing here comes from the model or an extracted layout. The
specification judges the TIAs extracted; until tia_core is drawn (signoff/pending) its rows stand on the
schematic.

| row of the specification | limit | worst (where) | status |
|---|---|---|---|
| conversion gain, available source voltage to differential I output | >= 15 dB | 20.16 dB (slow); 20.81 dB at tt | met, schematic |
| S11 against 100 ohm, from incident and reflected waves | <= -8 dB | -11.49 dB (slow); -19.30 dB at tt | met, schematic |
| TIA input-referred offset sigma at 27 C | <= 2 mV | 0.52 mV (tt, 30 samples) | met, schematic |
| I/Q gain imbalance, worst corner + 3 sigma of LO and path mismatch | <= 0.3 dB | 0.194 dB (goal iq_gain_imbalance_db) | met, schematic |
| I/Q phase imbalance, same basis | <= 2 deg | 1.06 deg (goal iq_phase_imbalance_deg) | met, schematic |
| buffer error with three sigma of offset, 0.1 V to VDD - 0.1 V | <= 5 mV | 1.18 mV (slow, vin 0.1 V) | met, schematic |
| power at typical, receiving, buffer off | <= 20 mW | 14.33 mW | met, schematic |
| wanted over image sideband of I + jQ, whole receiver | >= 20 dB | 78.9 dB (slow); 81.6 dB at tt | met, schematic |
| TIA loop phase margin, differential / common mode, three loadings | >= 45 deg | 75.6 / 74.2 deg (cold) | met, schematic |
| test buffer loop phase margin into 20 pF and 10 kohm | >= 45 deg | 66.6 deg (cold) | met, schematic |
| bias start-up after the supply settles, 0.1 and 100 us ramps | <= 2 us | 0.20 us (slow, 0.1 us ramp) | met, schematic |
| model gain against the transistors | <= 0.5 dB | not built | open (signoff/pending) |
| sequencer bench, reset test, slack, routing | 0 failures, 0 unknowns, >= 0 ns, 0 violations | not built | open (signoff/pending) |
| stretch: DSB noise figure, estimated from .noise | <= 8 dB | 15.9 dB (slow); 14.3 dB at tt | missed, schematic (gates nothing; in signoff/pending) |
| stretch: 16-QAM EVM from the model | <= 3 % | not built | open |

Parts of the imbalance goals: systematic gain and phase imbalance of the whole receiver 0.0012 dB and
0.010 deg (worst corner); LO generator mismatch sigma 0.058 dB and 0.31 deg; one switch-and-TIA path sigma
0.019 dB and 0.114 deg (30 samples at tt each).

The project's own rows, from the same run: the buffer woken with the mux already on its input is within
0.006 mV at 2 us (slow and cold; limit 5 mV); the LO pulses never overlap (least gap through 0.7 V: 3.6 ps,
fast); CLKP/CLKN skew moves the I/Q phase at most 0.042 deg a ps (cold; limit 0.052, so that 5 ps of skew
costs at most 0.26 deg); both TIAs leave a state with inputs and outputs at VDD within 0.16 us (slow;
limit 2 us).

The clock: the retimed LO makes the I/Q phase independent of the divider's skew, but not of the clock's own
duty cycle (about 0.27 dB of gain imbalance per 1 % of duty error, from the architecture's budget) nor of
skew between CLKP and CLKN, which the user must hold within 5 ps.

![I and Q outputs at tt](docs/plots/rx_iq_tt.png)
![LO phases at tt](docs/plots/lo_pulses_tt.png)

The plots are drawn by docs/plots/make_plots.py from the rx and lo_mc records of that run (schematic, tt).

## Use

    make sim     # the whole receiver at the typical corner (signoff sim), its figures printed
    make test    # measurement tests, then `signoff run` on every configuration in signoff/, then the open list
    make layout  # tia_core's GDS (build/gds/tia_core.gds), drawn by layout/tia_core.py in KLayout
    make layout-plot  # its picture, doc/plots/tia_core_layout.png
    make crossings   # each block's shortest benches at the crossings of crossings/humiq.toml (not in CI)
    make mismatch    # lo_mc, path_mc and tia_offset with 300 and 30 samples at tt (not in CI)

`make test` is what CI runs (.ci/run installs the Python packages into .venv in the clone first). It fails
on SIGNOFF FAIL or ERROR. The last line of `signoff run` decides: only **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that everything failing stands in signoff/pending, which `make test` prints.

## Tools it needs

- ngspice (45 here), with the kit's OSDI models;
- the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk/ihp-sg13g2`);
- KLayout (0.30 here), which draws tia_core with the kit's PCells;
- `signoff`, the project's sign-off command (`signoff help`): it runs the benches at the corners of the
  specification with fixed-seed mismatch and holds each figure to the locked limits;
- Python 3 with numpy and pytest (requirements.txt; .ci/run installs them into .venv).

## Files

| folder | what |
|---|---|
| cells/ | one block a file, hand-written SPICE: lo_gen, mixer, tia (included by tia_core), tia_core, bias, tmux, testbuf |
| top/rx_top.sp | the whole receiver with estimated wire loads; an include of the benches |
| benches/ | plain ngspice decks, one for each bench of the specification and of the project's own rows |
| measure/ | the Python that turns a deck's record into figures (rx, lo, loop, startup) |
| tests/ | pytest tests of measure/ on synthetic records; tests/cases holds generated bad records |
| layout/ | tia_core.py (the drawn core, from the kit's PCells), plot.py (its picture, doc/plots/tia_core_layout.png) |
| signoff/ | humiq.toml (the configuration), tia_core.toml (the drawn core alone: DRC, LVS, core_offset), the locked limits (unchanged copies), pending |
| signoff/ | humiq.toml (the configuration), humiq.limits.toml (the locked limits, an unchanged copy), pending |
| crossings/ | humiq.toml: the receiver's configuration with the crossing corners added, run by `make crossings` only |
| docs/ | review.md (the review table), failures.md (design failures, cause and fix) |
| doc/ | crossings.md (the crossings and the 300-sample mismatch runs, with their figures) |

## CI time

One typical rx run (300 ns of transient of the whole receiver, `make sim`) took 20 minutes on one core of
this 8-core machine while other simulations ran beside it (18:02 to 18:22 on 2026-12-21, with the blocks' first cuts), about 4 s of CPU
per simulated ns. The whole of .ci/run in a fresh clone took 27 minutes 40 seconds on 8 cores (143
CPU-minutes), of which the unit tests took 34 seconds; its length is set by the rx runs at four corners, the
fast corner's the longest. CI aims at 30 minutes and may take 120.
