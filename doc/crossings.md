# Crossings and mismatch

The locked corners pair slow transistors with low supply and high-resistance passives, and fast transistors
with high supply and low-resistance passives. The crossings below pull those pairs apart, and each block's
shortest benches run once at each of them. The mismatch sigmas that the imbalance goals rest on, taken from
30 samples in sign-off, are checked here with 300 samples at tt.

Every figure in this document comes from a simulation of the **schematic** in ngspice 45 with the kit's
models. None comes from an extracted layout or from the model. The TIA is the one of the README's results,
before its low-noise redesign.

## Crossing corners

The crossings are defined in crossings/humiq.toml, which includes signoff/humiq.toml and adds only the three
new corners, so CI (which runs signoff/*.toml) never runs them.

| corner | MOS | VDD | temperature | res, cap, hbt | VDDIO | crossing |
|---|---|---|---|---|---|---|
| cold | ss | 1.08 V | -20 C | wcs | 3.0 V | slow and cold (the locked corner itself) |
| fast_hot | ff | 1.08 V | 85 C | bcs | 3.0 V | fast transistors, hot, at low supply |
| slow_bcs | ss | 1.08 V | 85 C | bcs | 3.0 V | slow transistors, low-resistance passives |
| fast_wcs | ff | 1.32 V | -20 C | wcs | 3.6 V | fast transistors, high-resistance passives |

slow_bcs and fast_wcs keep the supply and temperature of the locked slow and fast corners, so that only the
passives differ from a locked corner and any change of figure is theirs. fast_hot keeps the fast corner's
passives. The test buffer's benches run every crossing at VDDIO 3.0 V and 3.6 V.

## Runs

| target | bench | command | run folder | date (UTC) |
|---|---|---|---|---|
| `make crossings` | every bench below | `signoff sim crossings/humiq.toml BENCH --corner cold,fast_hot,slow_bcs,fast_wcs --out build/crossings/BENCH -j 2` | build/crossings/BENCH | 2026-12-22, 00:24 to 00:29 |
| | lo_mc, path_mc, tia_offset | the same with `--samples 0` (the nominal circuit, no mismatch) | | |
| | buf | the same with `--samples 0 --at vin=0.1,0.6,vdd-0.1 --at vddio=3.0,3.6` | | |
| | buf_loop, buf_wake | the same with `--at vddio=3.0,3.6` | | |
| `make mismatch` | lo_mc | `signoff sim signoff/humiq.toml lo_mc --corner tt --samples 300 --out build/mismatch/lo_mc_300 -j 2` | build/mismatch/lo_mc_300 | 2026-12-21 23:15 to 2026-12-22 00:25 |
| | path_mc, tia_offset | the same with the bench's name, `--samples 300` and `--samples 30` | build/mismatch/BENCH_300, BENCH_30 | 2026-12-22, 00:30 to 00:36 |
| | lo_mc | the same with `--samples 30` | build/mismatch/lo_mc_30 | 2026-12-22, 00:36 to 00:44 |

Samples use signoff's fixed seeds (seed 0), so the 30-sample runs draw the same 30 circuits as sign-off.

## Results at the crossings

One run a corner, nominal circuit. Where a bench prints a figure more than once at a corner (three loadings
of tia_loop, the two ramps of startup, three inputs and two VDDIO of buf), the worst is given. Limits are
the locked rows and the project's own rows. Budgets are the block budgets of the architecture, which gate
nothing; the architecture sets most of them at tt, and those are given for comparison only.

| block | figure (bench) | limit | cold | fast_hot | slow_bcs | fast_wcs | status |
|---|---|---|---|---|---|---|---|
| lo_gen | least LO gap through 0.7 V, ps (lo_mc) | >= 0 (lo_nonoverlap) | 25.06 | 14.01 | 25.24 | 3.57 | met |
| lo_gen | the same gap | <= 30, budget | 25.06 | 14.01 | 25.24 | 3.57 | within |
| lo_gen | I/Q phase per ps of clock skew, deg/ps (lo_skew) | <= 0.052 (lo_skew_sensitivity) | 0.0416 | 0.0389 | 0.0401 | 0.0381 | met |
| lo_gen | systematic gain error, dB (lo_mc) | none | 0.0028 | 0.0012 | 0.0026 | 0.0008 | |
| lo_gen | systematic phase error, deg (lo_mc) | none | -0.010 | -0.009 | -0.011 | -0.007 | |
| lo_gen | slowest 10-90 % edge at the switch gates, ps (lo_mc) | <= 30, budget at tt (29.9 at tt) | 39.4 | 31.7 | 42.1 | 22.2 | |
| lo_gen | power with the switch load, mW (lo_mc) | <= 11, budget at tt (9.75 at tt) | 7.49 | 8.19 | 7.45 | 12.53 | |
| mixer, TIA | path gain at 10 MHz, dB (path_mc) | none | 24.41 | 23.88 | 23.71 | 24.96 | |
| mixer, TIA | path phase at 10 MHz, deg (path_mc) | none | -24.96 | -16.64 | -17.39 | -22.58 | |
| TIA | differential loop phase margin, deg (tia_loop) | >= 45 (tia_pm_dm) | 75.6 | 81.5 | 75.7 | 87.0 | met |
| TIA | common-mode loop phase margin, deg (tia_loop) | >= 45 (tia_pm_cm) | 74.2 | 74.4 | 73.1 | 78.3 | met |
| TIA | loop gain at 10 MHz in receive loading (tia_loop) | >= 6, budget | 6.44 | 7.64 | 7.99 | 8.59 | within |
| TIA | offset of the nominal circuit, mV (tia_offset) | none | 0.000 | 0.000 | 0.000 | 0.000 | |
| TIA | return to VCM from VDD, us (tia_recover) | <= 2 (tia_recover) | 0.136 | 0.123 | 0.140 | 0.111 | met |
| TIA | DSB noise figure, dB (noise) | <= 8, stretch (noise_figure) | 14.55 | 14.83 | 15.49 | 13.26 | missed |
| bias | start-up after VDD settles, 0.1 us ramp, us (startup) | <= 2 (bias_startup) | 0.191 | 0.147 | 0.191 | 0.109 | met |
| bias | the same, 100 us ramp, us (startup) | <= 2 (bias_startup) | 0 | 0 | 0 | 0 | met |
| bias | TIA bank current, uA (startup) | none | 22.6 | 50.3 | 40.9 | 36.3 | |
| tmux, testbuf | buffer error of the nominal circuit, worst of 3 inputs and 2 VDDIO, mV (buf) | within +-5 (buffer_error, with 3 sigma) | 0.003 | 0.253 | 0.014 | 0.005 | met without mismatch |
| testbuf | loop phase margin, deg (buf_loop) | >= 45 (buf_pm) | 66.6 | 67.1 | 64.2 | 75.1 | met |
| testbuf | open-loop gain into 10 kohm, output near 0.1 V or VDD - 0.1 V, dB (buf_loop) | >= 72, budget | 105.6 | 70.9 | 93.2 | 104.6 | missed at fast_hot |
| testbuf | error 2 us after waking, mV (buf_wake) | within +-5 (buf_wake) | 0.002 | 0.168 | 0.010 | 0.004 | met |
| testbuf | VDDIO current while off, uA (buf_wake) | <= 1, budget | 0.0000003 | 0.0030 | 0.0002 | 0.0004 | within |

Every row that these benches judge holds at every crossing, except the stretch row of the noise figure.
Two figures miss:

- The noise figure (a stretch row) is 13.3 to 15.5 dB against 8 dB, inside the range already listed in
  signoff/pending at the locked corners.
- The test buffer's open-loop gain is 70.9 dB at fast_hot with VDDIO 3.0 V and the output near 0.1 V
  (71.6 dB at 3.6 V), against its 72 dB budget. The budget gates no row, and the buffer error at that corner
  is 0.25 mV. The case stands in signoff/pending.

The LO edges at cold and slow_bcs (39 and 42 ps) are as slow as at the locked slow corners, and the gap they
leave stays within the 30 ps budget. The buffer's error row is judged with three sigma of offset; its
mismatch runs at the crossings were not made, so its column gives the nominal error alone.

## Mismatch at tt, 300 samples against 30

| figure (bench) | limit | sigma, 30 samples | sigma, 300 samples | 300 against 30 |
|---|---|---|---|---|
| LO gain error, dB (lo_mc) | <= 0.1 (lo_gain_error_sigma) | 0.0582 | 0.0593 | +1.9 % |
| LO phase error, deg (lo_mc) | <= 0.667 (lo_phase_error_sigma) | 0.310 | 0.309 | -0.4 % |
| path gain, dB (path_mc) | <= 0.0707 (path_gain_sigma) | 0.0195 | 0.0192 | -1.5 % |
| path phase, deg (path_mc) | <= 0.471 (path_phase_sigma) | 0.114 | 0.122 | +6.6 % |
| TIA offset, mV (tia_offset) | <= 2 (tia_offset_sigma) | 0.519 | 0.572 | +10.3 % |

Every sigma meets its row with 300 samples. A sigma from 30 samples has a standard error of about 13 %, and
one from 300 about 4 %, so every difference above is within the first. The 30-sample runs give the
sign-off run's sigmas again, and the first 30 of the 300 LO samples give exactly the 30-sample run's.
The largest TIA offset of the 300 samples is -1.85 mV (3.2 sigma). Over the 300 LO samples the least gap through 0.7 V is 2.88 ps
(9.38 ps nominal), so no sample overlaps, and the slowest edge is 30.6 ps.

## Imbalance goals

The goals of the specification, recomputed with the 300-sample sigmas and the systematic imbalance of the
whole receiver at its worst locked corner (0.0012 dB and 0.010 deg, rx in the sign-off run named in the
README):

| goal | limit | with 30-sample sigmas | with 300-sample sigmas | status |
|---|---|---|---|---|
| iq_gain_imbalance_db | <= 0.3 dB | 0.194 dB | 0.197 dB | met |
| iq_phase_imbalance_deg | <= 2 deg | 1.06 deg | 1.07 deg | met |

The goal is systematic + 3 (sigma_LO^2 + 2 sigma_path^2)^(1/2). The LO's sigma dominates both, and the
300 samples move the gain goal by +0.003 dB and the phase goal by +0.012 deg.

## Not run

- rx at the crossings: the whole receiver is too costly for this sweep, so the systematic imbalance above is
  that of the locked corners.
- Mismatch at the crossings, the buffer's error row with its 30 samples included.
