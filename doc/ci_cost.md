# CI cost

CI must land within its 120 minutes on a machine with only 2 cores, and machines differ by about 2.6
times in ngspice's speed. The budget is therefore a ratio measured on the machine at hand: the
CPU-minutes that .ci/run prints stay within 8.7 times the CPU-minutes of the rx bench at tt on commit
ae5a641 on the same machine.

## Reference

`signoff sim signoff/humiq.toml rx --corner tt -j 1` in a clone of ae5a641, timed by `/usr/bin/time`
(user plus system CPU of signoff and its ngspice), on 2026-12-22 at 14:39 UTC on the 8-core machine of
this work, idle but for the start of two other jobs: 8.38 CPU-minutes. The budget on this machine is
therefore 8.7 x 8.38 = 72.9 CPU-minutes.

On another 8-core machine, on 2026-12-23 from 05:43 to 05:53 UTC with nothing else running, the same
command took 9.75 CPU-minutes, so the budget there is 8.7 x 9.75 = 84.8 CPU-minutes.

## Table

Each row is one bench of `signoff run signoff/humiq.toml` or `signoff run signoff/tia_core.toml`, with
its runs (corners, samples and swept values) and the CPU-minutes of all its ngspice and Icarus runs,
summed from `/usr/bin/time` records of every ngspice and vvp process of a whole .ci/run in a fresh clone
with an empty HOME. The remainder is the rest of the CI run (the sequencer's stock flow, pytest,
KLayout, Magic, Netgen and signoff's own work), from the total that .ci/run prints.

The three runs, each .ci/run in a fresh clone with an empty HOME and a read-only copy of the shared
folder beside it, on 2026-12-22:

| column | commit | time (UTC) | load beside it | verdicts |
|---|---|---|---|---|
| ae5a641 | ae5a641, before any change | 14:51 to 15:23 | other simulations, load 6 to 17 on 8 cores | both SIGNOFF PASS (lock not compared: no shared folder beside that clone) |
| d76becd | after the rx, model, LO-record (first cut) and buffer step changes | 16:39 to 17:00 | three other simulations, load about 11 | both SIGNOFF PASS |
| final | 2c85490: the redrawn core, the exact reduction, every change below (later commits change documents only) | 17:55 to 18:10 | two niced simulations, load about 9 | both SIGNOFF PASS |

CPU time on this machine reads up to 15 % high when other jobs share it (the same 40 ns rx run took 84
to 99 CPU-seconds at different loads), so the first two columns read somewhat high against an idle
machine; the reference was taken on an idle one. The final run took 63.4 CPU-minutes, 87 % of the
budget of 72.9, and 14 minutes on 8 cores.

| bench | runs | ae5a641 | d76becd | final |
|---|---|---|---|---|
| rx | 4 corners | 36.26 | 28.15 | 23.39 |
| model | 4 corners (block runs and one receiver run each) | 24.22 | 11.99 | 9.42 |
| lo_mc | 30 samples at tt, 4 corners | 16.00 | 3.71 | 2.60 |
| buf | 30 samples x 3 inputs x 4 corners | 15.62 | 10.56 | 5.68 |
| model_evm | 30 samples at tt | 6.00 | 4.41 | 3.60 |
| selftest | tt | 5.40 | 5.58 | 5.02 |
| lo_skew | 4 corners, two transients each | 2.87 | 0.99 | 0.74 |
| faults | lo_nonoverlap, buf_pm and seq_failures rerun | 2.23 | 0.72 | 0.62 |
| tia_loop | 4 corners | 1.40 | 2.59 | 1.52 |
| tia_offset | 30 samples at tt, fast at 1.08 V and 85 C | 1.34 | 1.36 | 1.28 |
| startup | 4 corners x 2 ramps | 1.19 | 1.53 | 1.20 |
| core_offset (tia_core) | 30 samples at tt | 1.04 | 1.08 | 1.14 |
| tia_recover | 4 corners | 0.57 | 0.65 | 0.60 |
| path_mc | 30 samples at tt | 0.41 | 0.44 | 0.41 |
| buf_loop | 4 corners | 0.28 | 0.33 | 0.29 |
| buf_wake | slow, cold | 0.07 | 0.05 | 0.04 |
| noise | 4 corners | 0.05 | 0.06 | 0.07 |
| seq_tb | one Icarus run | 0.02 | 0.02 | 0.02 |
| remainder | the flow (4.4, 1.7, 1.6), pytest (about 1), layout, extraction, DRC, LVS, signoff | 8.2 | 5.6 | 5.8 |
| total, as .ci/run printed it |  | 123.2 | 79.8 | 63.4 |

Later .ci/run totals, each in a fresh clone with an empty HOME and a read-only copy of the shared folder
beside it, against the reference taken on the same machine:

| commit | date, time (UTC) | load beside it | reference, CPU-minutes | .ci/run, CPU-minutes | ratio | wall time | verdicts |
|---|---|---|---|---|---|---|---|
| 2c85490 | 2026-12-22, 17:55 to 18:10 | two niced simulations | 8.38 | 63.4 | 7.57 | 14 min | both SIGNOFF PASS |
| 89aeb8d | 2026-12-23, 05:55 to 06:12 | none | 9.75 | 79.2 | 8.12 | 17 min | both SIGNOFF PASS |

89aeb8d changes documents and comments only against 2c85490, so its benches' shares were not timed again.
Its reference was timed alone on an idle machine, one job on one core, while .ci/run ran its own jobs side
by side (load 8.8 on 8 cores at 06:04), and CPU time reads higher under such load (see above).

## What changed

Each change was judged by its figures, unchanged within 0.05 dB and 0.05 deg at tt and at the other
corners where they were run; the runs are in doc/rx_runtime.md and below.

| bench | change | effect on the figures |
|---|---|---|
| rx | 40 ns of settling instead of 60, an 8 ps max step instead of 5, KLU | gain within 0.007 dB, S11 within 0.04 dB, imbalances within 0.0004 dB and 0.001 deg, power within 0.03 mW at every corner (doc/rx_runtime.md) |
| model | the receiver run stops at 90 ns on the rx deck's settings, and its gain is a least-squares fit over the last 50 ns (half an IF period) | gain_rx_db equal to rx's gain_db to the last digit printed at every corner; gain_err_db within 0.007 dB |
| lo_mc, lo_skew, the model's LO run | the record from 1.2 to 4.1 ns (two LO periods from the second lo0 pulse) instead of 2.45 to 7.7 ns, a 4 ps max step, and the decks' own trapezoidal integration at reltol 1e-3 with KLU | in each of these three steps every sample within 0.0012 dB and 0.0045 deg, sigmas within 0.7 %, gaps and widths within 0.12 ps, lo_skew within 0.0014 deg/ps; model_evm's figure within 0.002 % over all three |
| buf, buf_wake | a 50 ns max step instead of 2 ns (the output settles within 1 us); nodesets on the buffer's bias, mirror, folding and class-AB nodes and the beta multiplier, so that 341 of 360 runs find the operating point directly (about 50 Newton iterations against about 1300 by gmin stepping) | err_mv of all 360 runs within 0.0001 mV |
| selftest | KLU | every reading within 0.00001 mV |
| seq_flow | placement density 0.5 instead of 0.6 | routed clean in 6 detailed-routing iterations instead of about 60 |
| tia_loop, noise and the other benches of the core | the exact reduction keeps 606 capacitors instead of 207 | tia_loop about 10 % dearer; margins up by 0.05 to 0.07 deg (doc/rx_runtime.md, Extracted core) |

Not taken: device bypass, because the kit's transistors are PSP through OSDI, which ngspice does not
bypass (`bypass=1` and `bypass=0` gave the same iterations and time); a 10 ps max step or trtol 14 in rx,
which moved S11 by 0.09 and 0.07 dB; a 5 ps max step on the LO record, which moved a width at fast by
0.145 ps; noopiter, itl1 and gminfactor on the buffer's operating point, which gave no steady saving.
The self-test run keeps its 210 ns of running clock, which the sequencer's protocol sets (START is taken at
the second CLK10M edge and LO_EN falls one cycle later).
