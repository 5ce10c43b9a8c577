# Crossings and mismatch

The locked corners pair slow transistors with low supply and high-resistance passives, and fast transistors
with high supply and low-resistance passives. The crossings below pull those pairs apart, and each block's
shortest benches run once at each of them. The mismatch sigmas that the imbalance goals rest on, taken from
30 samples in sign-off, are checked here with 300 samples at tt.

Every figure in this document comes from ngspice 45 with the kit's models, none from the model. The
benches that hold the TIA (path_mc, tia_loop, tia_offset, tia_recover, noise, startup) simulate tia_core
as drawn and extracted (signoff/humiq.toml gives it its layout), with the low-noise TIA after its mend at
fast_hot; every other block is its schematic.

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
| mended TIA, extracted | path_mc, tia_loop, tia_offset, tia_recover, noise, startup | as `make crossings` | build/crossings/BENCH | 2026-12-22, 01:28 to 01:31 |
| | path_mc, tia_offset | `make mismatch MISMATCH_BENCHES="path_mc tia_offset"` | build/mismatch/BENCH_300, BENCH_30 | 2026-12-22, 01:31 to 01:44 |
| buffer row | buf, 30 samples | `signoff sim crossings/humiq.toml buf --corner cold,fast_hot,slow_bcs,fast_wcs --samples 30 --at vddio=3.0,3.6 --out build/crossings_mc/buf_30 -j 2` | build/crossings_mc/buf_30 | 2026-12-22, 00:47 to 01:03 |

Samples use signoff's fixed seeds (seed 0), so the 30-sample runs draw the same 30 circuits as sign-off.
The runs of path_mc, tia_offset, tia_loop, tia_recover, noise and startup before the mend (00:24 to 01:12,
schematic, same commands) are superseded by the mended TIA's; where they are quoted below, they are named
so.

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
| mixer, TIA | path gain at 10 MHz, dB (path_mc) | none | 26.69 | 25.81 | 25.81 | 27.42 | |
| mixer, TIA | path phase at 10 MHz, deg (path_mc) | none | -23.89 | -16.21 | -16.64 | -21.72 | |
| TIA | differential loop phase margin, deg (tia_loop) | >= 45 (tia_pm_dm) | 55.7 | 66.0 | 56.1 | 66.7 | met |
| TIA | common-mode loop phase margin, deg (tia_loop) | >= 45 (tia_pm_cm) | 53.6 | 79.6 | 55.6 | 60.8 | met |
| TIA | loop gain at 10 MHz in receive loading (tia_loop) | >= 6, budget | 6.67 | 5.87 | 8.04 | 8.54 | missed at fast_hot |
| TIA | offset of the nominal circuit, mV (tia_offset) | none | 0.000 | 0.000 | 0.000 | 0.000 | |
| TIA | output common mode in self-test, V (tia_offset) | 0.15 to 0.45, the benches' window | 0.251 | 0.263 | 0.281 | 0.268 | within |
| TIA | DC noise gain in self-test (tia_offset) | none | 14.58 | 13.73 | 12.69 | 18.38 | |
| TIA | return to VCM from VDD, us (tia_recover) | <= 2 (tia_recover) | 0.185 | 0.130 | 0.133 | 0.164 | met |
| TIA | DSB noise figure, dB (noise) | <= 8, stretch (noise_figure) | 7.80 | 8.26 | 8.65 | 6.96 | missed at fast_hot and slow_bcs |
| bias | start-up after VDD settles, 0.1 us ramp, us (startup) | <= 2 (bias_startup) | 0.291 | 0.208 | 0.267 | 0.203 | met |
| bias | the same, 100 us ramp, us (startup) | <= 2 (bias_startup) | 0 | 0 | 0 | 0 | met |
| bias | TIA bank current, uA (startup) | none | 21.7 | 48.1 | 38.9 | 35.2 | |
| tmux, testbuf | buffer error of the nominal circuit, worst of 3 inputs and 2 VDDIO, mV (buf) | within +-5 (buffer_error, with 3 sigma) | 0.003 | 0.253 | 0.014 | 0.005 | met (with 3 sigma below) |
| testbuf | loop phase margin, deg (buf_loop) | >= 45 (buf_pm) | 66.6 | 67.1 | 64.2 | 75.1 | met |
| testbuf | open-loop gain into 10 kohm, output near 0.1 V or VDD - 0.1 V, dB (buf_loop) | >= 72, budget | 105.6 | 70.9 | 93.2 | 104.6 | missed at fast_hot |
| testbuf | error 2 us after waking, mV (buf_wake) | within +-5 (buf_wake) | 0.002 | 0.168 | 0.010 | 0.004 | met |
| testbuf | VDDIO current while off, uA (buf_wake) | <= 1, budget | 0.0000003 | 0.0030 | 0.0002 | 0.0004 | within |

Every row that these benches judge holds at every crossing. The cases met on the way, and the figures
that miss:

- **TIA at fast_hot** (ff, 1.08 V, 85 C), before the mend (schematic, 01:02 to 01:04). The outputs sat at
  0.113 V common mode in self-test, below the benches' 0.15 V window, with a loop gain of 0.42 at 1 kHz:
  tia_loop, tia_recover and startup gave no figure and the path gain fell to 19.5 dB. The tail node sat at
  0.44 V and x1, x2 at 0.35 V, so the input pair was in triode, while the CMFB gate vcmfb stood at 0.70 V
  and could pull no further. The cause and the mend (wider CMFB-steered loads) are in doc/failures.md;
  the mended TIA holds 0.263 V there. The case is kept in CI as the project row tia_cm_fast_hot of
  signoff/humiq.toml (the fast corner at 1.08 V and 85 C). Its loop gain at 10 MHz there is 5.87, under
  the budget of 6 (signoff/pending).
- **Noise figure** (a stretch row, gates nothing): 8.26 dB at fast_hot and 8.65 dB at slow_bcs against
  8 dB; 7.80 at cold and 6.96 at fast_wcs.
- **TIA phase margins** meet the 45 deg rows everywhere, but the common-mode margin is 53.6 deg at cold
  against the architecture's 55 deg target (signoff/pending).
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
| path gain, dB (path_mc) | <= 0.0707 (path_gain_sigma) | 0.0167 | 0.0186 | +11.4 % |
| path phase, deg (path_mc) | <= 0.471 (path_phase_sigma) | 0.111 | 0.127 | +14.4 % |
| TIA offset, mV (tia_offset) | <= 2 (tia_offset_sigma) | 0.269 | 0.317 | +17.8 % |

lo_mc is the schematic; path_mc and tia_offset simulate the mended TIA's extracted core. Every sigma meets
its row with 300 samples, the LO gain error with the least margin (0.059 against 0.1 dB). A sigma from 30
samples has a standard error of about 13 %, and one from 300 about 4 %. The TIA offset moves by 1.4
standard errors of the 30-sample figure and the path by about one, so the 300-sample figures are the ones
to budget with. The lo_mc run with 30 samples gives the sign-off run's sigmas again, and the first 30 of
the 300 LO samples give exactly its figures. Over the 300 LO samples the least gap through 0.7 V is
2.88 ps (9.38 ps nominal), so no sample overlaps, and the slowest edge is 30.6 ps. The largest TIA offset
of the 300 samples is -1.21 mV (3.8 sigma).

Before the low-noise TIA, the same commands on the schematic (00:30 to 00:36) gave 0.0195 and 0.0192 dB
for the path gain, 0.114 and 0.122 deg for the path phase, and 0.519 and 0.572 mV for the TIA offset (30
and 300 samples).

## Imbalance goals

The goals of the specification, recomputed with the 300-sample sigmas and the systematic imbalance of the
whole receiver at its worst locked corner (0.0016 dB at cold and 0.0102 deg at slow, rx with the extracted
core in the sign-off run named in the README):

| goal | limit | with 30-sample sigmas | with 300-sample sigmas | status |
|---|---|---|---|---|
| iq_gain_imbalance_db | <= 0.3 dB | 0.190 dB | 0.196 dB | met |
| iq_phase_imbalance_deg | <= 2 deg | 1.053 deg | 1.082 deg | met |

The goal is systematic + 3 (sigma_LO^2 + 2 sigma_path^2)^(1/2). The LO's sigma dominates both, and the
300 samples move the gain goal by +0.006 dB and the phase goal by +0.030 deg.

## Not run

- rx at the crossings: the whole receiver is too costly for this sweep, so the systematic imbalance above is
  that of the locked corners.
- Mismatch at the crossings, except the buffer's error row.
- lo_mc, lo_skew and the buffer benches again after the TIA change: they do not contain the TIA.
