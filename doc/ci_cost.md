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

## Table

Each row is one bench of `signoff run signoff/humiq.toml` or `signoff run signoff/tia_core.toml`, with
its runs (corners, samples and swept values) and the CPU-minutes of all its ngspice and Icarus runs,
summed from `/usr/bin/time` records of every ngspice and vvp process of a whole .ci/run in a fresh clone
with an empty HOME. The remainder is the rest of the CI run (the sequencer's stock flow, pytest,
KLayout, Magic, Netgen and signoff's own work), from the total that .ci/run prints.

Before: .ci/run on ae5a641, 2026-12-22, 14:51 to 15:23 UTC, while other simulations shared the machine
(load 6 to 17 on 8 cores, which reads a few per cent high against an idle machine).

| bench | runs | CPU-minutes before | CPU-minutes after |
|---|---|---|---|
| rx | 4 corners | 36.26 | |
| model | 4 corners (block runs and one receiver run each) | 24.22 | |
| lo_mc | 30 samples at tt, 4 corners | 16.00 | |
| buf | 30 samples x 3 inputs x 4 corners | 15.62 | |
| model_evm | 30 samples at tt | 6.00 | |
| selftest | tt | 5.40 | |
| lo_skew | 4 corners, two transients each | 2.87 | |
| faults | lo_nonoverlap, buf_pm and seq_failures rerun | 2.23 | |
| tia_loop | 4 corners | 1.40 | |
| tia_offset | 30 samples at tt, fast at 1.08 V and 85 C | 1.34 | |
| startup | 4 corners x 2 ramps | 1.19 | |
| core_offset (tia_core) | 30 samples at tt | 1.04 | |
| tia_recover | 4 corners | 0.57 | |
| path_mc | 30 samples at tt | 0.41 | |
| buf_loop | 4 corners | 0.28 | |
| buf_wake | slow, cold | 0.07 | |
| noise | 4 corners | 0.05 | |
| seq_tb | one Icarus run | 0.02 | |
| remainder | the flow (4.4), pytest (1.1), layout, extraction, DRC, LVS, signoff | 8.2 | |
| total, as .ci/run printed it | | 123.2 | |
