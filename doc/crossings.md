# Crossings and mismatch

The locked corners pair slow transistors with low supply and high-resistance passives, and fast transistors
with high supply and low-resistance passives. The crossings below pull those pairs apart, and each block's
shortest benches run once at each of them. The mismatch sigmas that the imbalance goals rest on, taken from
30 samples in sign-off, are checked here with 300 samples at tt.

Every figure in this document comes from a simulation of the **schematic** in ngspice 45 with the kit's
models. None comes from an extracted layout or from the model. The TIA is the low-noise one (pair of ten
200u/0.2u units a side, 1.92 mA tail at tt, R_B 61.5 ohm) for every bench that holds it; the other benches do not
contain the TIA.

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
| low-noise TIA | path_mc, tia_loop, tia_offset, tia_recover, noise, startup | as `make crossings` | build/crossings/BENCH | 2026-12-22, 01:02 to 01:04 |
| | path_mc, tia_offset | `make mismatch MISMATCH_BENCHES="path_mc tia_offset"` | build/mismatch/BENCH_300, BENCH_30 | 2026-12-22, 01:04 to 01:12 |
| buffer row | buf, 30 samples | `signoff sim crossings/humiq.toml buf --corner cold,fast_hot,slow_bcs,fast_wcs --samples 30 --at vddio=3.0,3.6 --out build/crossings_mc/buf_30 -j 2` | build/crossings_mc/buf_30 | 2026-12-22, 00:47 to 01:03 |

Samples use signoff's fixed seeds (seed 0), so the 30-sample runs draw the same 30 circuits as sign-off.
The runs of path_mc, tia_offset, tia_loop, tia_recover, noise and startup before the low-noise TIA (00:24 to
00:36, same commands) are superseded by the later ones; where they are quoted below, they are named so.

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
| mixer, TIA | path gain at 10 MHz, dB (path_mc) | none | 26.74 | 19.54 | 25.90 | 27.45 | falls at fast_hot |
| mixer, TIA | path phase at 10 MHz, deg (path_mc) | none | -23.35 | -15.29 | -16.30 | -21.42 | |
| TIA | differential loop phase margin, deg (tia_loop) | >= 45 (tia_pm_dm) | 63.5 | no value | 65.1 | 75.1 | fails at fast_hot |
| TIA | common-mode loop phase margin, deg (tia_loop) | >= 45 (tia_pm_cm) | 67.1 | no value | 78.7 | 74.1 | fails at fast_hot |
| TIA | loop gain at 10 MHz in receive loading (tia_loop) | >= 6, budget | 7.22 | 0.70 | 7.69 | 8.99 | missed at fast_hot |
| TIA | offset of the nominal circuit, mV (tia_offset) | none | 0.000 | 0.000 | 0.000 | 0.000 | |
| TIA | output common mode in self-test, V (tia_offset) | 0.15 to 0.45, the benches' window | 0.250 | 0.113 | 0.252 | 0.263 | fails at fast_hot |
| TIA | DC noise gain in self-test (tia_offset) | none | 14.69 | 6.14 | 13.21 | 18.48 | |
| TIA | return to VCM from VDD, us (tia_recover) | <= 2 (tia_recover) | 0.170 | no value | 0.172 | 0.143 | fails at fast_hot |
| TIA | DSB noise figure, dB (noise) | <= 8, stretch (noise_figure) | 7.77 | 9.39 | 8.59 | 6.94 | missed at fast_hot and slow_bcs |
| bias | start-up after VDD settles, 0.1 us ramp, us (startup) | <= 2 (bias_startup) | 0.325 | no value | 0.298 | 0.204 | fails at fast_hot |
| bias | the same, 100 us ramp, us (startup) | <= 2 (bias_startup) | 0 | no value | 0 | 0 | fails at fast_hot |
| bias | TIA bank current, uA (startup) | none | 21.7 | 48.1 | 38.9 | 35.2 | |
| tmux, testbuf | buffer error of the nominal circuit, worst of 3 inputs and 2 VDDIO, mV (buf) | within +-5 (buffer_error, with 3 sigma) | 0.003 | 0.253 | 0.014 | 0.005 | met (with 3 sigma below) |
| testbuf | loop phase margin, deg (buf_loop) | >= 45 (buf_pm) | 66.6 | 67.1 | 64.2 | 75.1 | met |
| testbuf | open-loop gain into 10 kohm, output near 0.1 V or VDD - 0.1 V, dB (buf_loop) | >= 72, budget | 105.6 | 70.9 | 93.2 | 104.6 | missed at fast_hot |
| testbuf | error 2 us after waking, mV (buf_wake) | within +-5 (buf_wake) | 0.002 | 0.168 | 0.010 | 0.004 | met |
| testbuf | VDDIO current while off, uA (buf_wake) | <= 1, budget | 0.0000003 | 0.0030 | 0.0002 | 0.0004 | within |

The low-noise TIA fails at fast_hot, and every other row holds at every crossing. The failing cases:

- **TIA at fast_hot** (ff, 1.08 V, 85 C). The outputs sit at 0.113 V common mode in self-test, below the
  benches' 0.15 V window, and the loop gain is 0.42 at 1 kHz and 0.70 at 10 MHz, so the TIA no longer
  regulates. tia_loop finds no crossing (tia_pm_dm and tia_pm_cm have no value), tia_recover and startup
  find a dead operating point (tia_recover and bias_startup have no value), and the path gain falls to
  19.5 dB. The bias block itself is healthy there (48.1 uA to the bank). The TIA before the low-noise change
  held 0.285 V and every row at this corner (path gain 23.9 dB, margins 81.5 and 74.4 deg, recovery
  0.12 us, start-up 0.15 us). The operating point of the tia_offset deck at fast_hot (the same run's
  deck, with the inner nodes printed) shows the cause: the tail node sits at 0.44 V, the first-stage
  outputs x1 and x2 at 0.35 V, so the input pair has 0.09 V across it and is in triode, while the CMFB
  gate vcmfb is at 0.70 V and can pull no further. cells/tia.sp is not changed here; the case stands in
  signoff/pending.
- **Noise figure** (a stretch row, gates nothing): 9.39 dB at fast_hot and 8.59 dB at slow_bcs against
  8 dB; 7.77 at cold and 6.94 at fast_wcs.
- **Test buffer open-loop gain** (a budget): 70.9 dB at fast_hot with VDDIO 3.0 V and the output near
  0.1 V (71.6 dB at 3.6 V), against 72 dB. The budget gates no row, and the buffer error at that corner is
  0.25 mV. The case stands in signoff/pending.

The LO edges at cold and slow_bcs (39 and 42 ps) are as slow as at the locked slow corners, and the gap they
leave stays within the 30 ps budget. The buffer error row itself, with its 30 samples at every crossing,
both VDDIO and its three inputs (the buffer row's run), is met: the worst mean plus three sigma is 1.44 mV, at
fast_hot with VDDIO 3.0 V and vin 0.1 V, against 5 mV.

## Mismatch at tt, 300 samples against 30

| figure (bench) | limit | sigma, 30 samples | sigma, 300 samples | 300 against 30 |
|---|---|---|---|---|
| LO gain error, dB (lo_mc) | <= 0.1 (lo_gain_error_sigma) | 0.0582 | 0.0593 | +1.9 % |
| LO phase error, deg (lo_mc) | <= 0.667 (lo_phase_error_sigma) | 0.310 | 0.309 | -0.4 % |
| path gain, dB (path_mc) | <= 0.0707 (path_gain_sigma) | 0.0149 | 0.0168 | +13.0 % |
| path phase, deg (path_mc) | <= 0.471 (path_phase_sigma) | 0.0894 | 0.110 | +22.8 % |
| TIA offset, mV (tia_offset) | <= 2 (tia_offset_sigma) | 0.292 | 0.287 | -1.8 % |

Every sigma meets its row with 300 samples, the LO gain error with the least margin (0.059 against
0.1 dB). A sigma from 30 samples has a standard error of about 13 %, and one from 300 about 4 %. Only the
path phase moves by more than that: the 30 samples read it 23 % low (1.7 standard errors), and the
300-sample figure is the one to budget with. The lo_mc run with 30 samples gives the sign-off run's sigmas
again, and the first 30 of the 300 LO samples give exactly its figures. Over the 300 LO samples the least
gap through 0.7 V is 2.88 ps (9.38 ps nominal), so no sample overlaps, and the slowest edge is 30.6 ps.
The largest TIA offset of the 300 samples is 0.84 mV (2.9 sigma).

Before the low-noise TIA, the same commands (00:30 to 00:36) gave 0.0195 and 0.0192 dB for the path gain,
0.114 and 0.122 deg for the path phase, and 0.519 and 0.572 mV for the TIA offset (30 and 300 samples).

## Imbalance goals

The goals of the specification, recomputed with the 300-sample sigmas and the systematic imbalance of the
whole receiver at its worst locked corner (0.0012 dB and 0.010 deg, rx in the sign-off run named in the
README):

| goal | limit | with 30-sample sigmas | with 300-sample sigmas | status |
|---|---|---|---|---|
| iq_gain_imbalance_db | <= 0.3 dB | 0.187 dB | 0.193 dB | met |
| iq_phase_imbalance_deg | <= 2 deg | 1.01 deg | 1.05 deg | met |

The goal is systematic + 3 (sigma_LO^2 + 2 sigma_path^2)^(1/2). The LO's sigma dominates both, and the
300 samples move the gain goal by +0.006 dB and the phase goal by +0.032 deg. With the earlier TIA's path
sigmas the goals were 0.194 and 1.06 (30 samples) and 0.197 dB and 1.07 deg (300 samples).

## Not run

- rx at the crossings: the whole receiver is too costly for this sweep, so the systematic imbalance above is
  that of the locked corners.
- rx with the low-noise TIA at any corner, so the systematic imbalance in the goals is the earlier TIA's.
- Mismatch at the crossings, except the buffer's error row.
- lo_mc, lo_skew and the buffer benches again after the TIA change: they do not contain the TIA.
