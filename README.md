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

RESULTS_TABLE

## Use

    make sim     # the whole receiver at the typical corner (signoff sim), its figures printed
    make test    # measurement tests, then `signoff run` on every configuration in signoff/, then the open list

`make test` is what CI runs (.ci/run installs the Python packages into .venv in the clone first). It fails
on SIGNOFF FAIL or ERROR. The last line of `signoff run` decides: only **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that everything failing stands in signoff/pending, which `make test` prints.

## Tools it needs

- ngspice (45 here), with the kit's OSDI models;
- the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk/ihp-sg13g2`);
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
| signoff/ | humiq.toml (the configuration), humiq.limits.toml (the locked limits, an unchanged copy), pending |
| docs/ | review.md (the review table), failures.md (design failures, cause and fix) |

## CI time

CI_TIME
