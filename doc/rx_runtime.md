# Cost of the whole-receiver run

The rx bench is the longest run of the sign-off: one transient of the whole receiver at each corner. Its
cost at tt on the commit ae5a641 is also the unit of the CI budget (doc/ci_cost.md), so every change to
the deck is timed against it on the same machine.

## Settings

The deck runs 240 ns of transient: 40 ns of settling from the operating point, then the 200 ns window
(two IF periods) that measure/rx.py reads. Its own `.options reltol=1e-3 method=trap klu` follows the
sign-off's option line and so replaces it for this deck alone, and the largest step is 8 ps. The
measurement still refuses a window whose two IF periods differ by more than 0.05 dB or 0.2 deg, or
whose output DC moves by more than 1 mV, so a run that has not settled in 40 ns gives no figure. The
model bench runs the same deck to 90 ns and reads the gain over its last 50 ns.

## Runs

Each run below is `signoff sim signoff/humiq.toml rx --corner C -j 1`, timed by `/usr/bin/time` (user
plus system CPU of signoff and its ngspice), on 2026-12-21 and 2026-12-22 on an 8-core machine with
other simulations beside it. The first six rows simulate the schematic of the TIA before its noise
change, the next two its layout of that TIA as drawn then, extracted by Magic, and the last two the
quieter TIA as drawn and extracted, with the netlist that the sign-off simulates.

| run | settling, window | max step | reltol, method | corner | CPU-minutes | gain_db | s11_db | sideband_db | gain_imb_db | phase_imb_deg |
|---|---|---|---|---|---|---|---|---|---|---|
| before | 100 + 200 ns | 2 ps | 1e-4, gear | tt | 18.3 | 20.812 | -19.303 | 81.617 | 0.00052 | 0.00887 |
| 5 ps | 100 + 200 ns | 5 ps | 1e-3, gear | tt | 8.4 | 20.812 | -19.380 | 81.597 | 0.00054 | 0.00884 |
| 10 ps | 100 + 200 ns | 10 ps | 1e-3, gear | tt | 6.7 | 20.805 | -19.422 | 86.173 | 0.00020 | 0.00548 |
| trap | 100 + 200 ns | 5 ps | 1e-3, trap | tt | 7.6 | 20.813 | -19.321 | 81.739 | 0.00046 | 0.00889 |
| after | 60 + 200 ns | 5 ps | 1e-3, trap | tt | 7.6 | 20.813 | -19.321 | 81.774 | 0.00045 | 0.00886 |
| after | 60 + 200 ns | 5 ps | 1e-3, trap | fast | 7.7 | 20.709 | -19.169 | 84.145 | 0.00071 | 0.00534 |
| after, Magic's netlist | 60 + 200 ns | 5 ps | 1e-3, trap | fast | 21.5 | 20.684 | -19.400 | 84.287 | 0.00070 | 0.00527 |
| after, reduced netlist | 60 + 200 ns | 5 ps | 1e-3, trap | fast | 7.5 | 20.685 | -19.401 | 84.271 | 0.00070 | 0.00529 |
| final TIA, reduced netlist | 60 + 200 ns | 5 ps | 1e-3, trap | tt | 8.6 | 22.332 | -19.370 | 81.766 | 0.00051 | 0.00872 |
| final TIA, reduced netlist | 60 + 200 ns | 5 ps | 1e-3, trap | fast | 9.8 | 22.244 | -19.342 | 84.799 | 0.00064 | 0.00507 |

Against the run before, the run after moves gain by 0.001 dB, S11 by 0.018 dB, the imbalances by
0.00007 dB and 0.00001 deg, and power by 0.007 mW, at tt. The sideband figure moves by 0.16 dB: at
82 dB the image is 4 / (e^2 + p^2) of the wanted tone, with e the gain ratio less one and p the phase
error in radians, so the 0.00007 dB step in gain imbalance alone moves it by 0.15 dB. The 5 ps gear run
moved S11 by 0.077 dB: the reflected wave is a difference of two nearly equal waves, and reltol 1e-3
with gear's larger error constant was too coarse for it; trapezoidal integration at the same step holds
it within 0.02 dB. The fast corner is the slowest: 9.8 CPU-minutes with the final TIA's extracted core,
just inside the 10, measured while the CI run and other simulations shared the machine.

### Step control on the exact reduction's predecessor, 2026-12-22

The runs below are the deck of ae5a641 at tt with one setting changed each, ngspice run alone on the
run folder of `signoff sim signoff/humiq.toml rx --corner tt` and timed by `/usr/bin/time`, all on the
same 8-core machine with two to three other simulations beside them. The reference is the deck as it
was, 8.38 CPU-minutes when the machine was idle and 8.95 under that load.

| run | settling, window | max step | options | CPU-minutes | timepoints | gain_db | s11_db | sideband_db | gain_imb_db | phase_imb_deg | power_mw |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ae5a641 | 60 + 200 ns | 5 ps | reltol 1e-3, trap | 8.95 | 58247 | 22.3316 | -19.3696 | 81.766 | 0.00051 | 0.00872 | 17.211 |
| 40 ns | 40 + 200 ns | 5 ps | the same | 8.22 | 53767 | 22.3316 | -19.3694 | 82.062 | 0.00049 | 0.00845 | 17.211 |
| 7 ps, KLU | 40 + 200 ns | 7 ps | and klu | 6.74 | 42252 | 22.3311 | -19.3638 | 81.668 | 0.00049 | 0.00888 | 17.219 |
| 8 ps | 60 + 200 ns | 8 ps | reltol 1e-3, trap | 7.06 | 40568 | 22.3351 | -19.3298 | 81.555 | 0.00061 | 0.00870 | 17.225 |
| 8 ps, KLU (now) | 40 + 200 ns | 8 ps | and klu | 6.16 | 37448 | 22.3351 | -19.3296 | 81.858 | 0.00059 | 0.00841 | 17.225 |
| 8 ps, KLU, trtol 14 | 40 + 200 ns | 8 ps | and trtol=14 | 5.96 | 36488 | 22.3411 | -19.2963 | 81.390 | 0.00059 | 0.00895 | 17.225 |
| 10 ps | 60 + 200 ns | 10 ps | reltol 1e-3, trap | 6.55 | 36819 | 22.3411 | -19.2766 | 80.303 | 0.00083 | 0.00961 | 17.233 |

The deck now runs the fifth row: against ae5a641 it moves gain by 0.004 dB, S11 by 0.040 dB, the
imbalances by 0.0001 dB and 0.0003 deg and power by 0.014 mW, at 69 % of the CPU time. A 10 ps step
moves S11 by 0.09 dB and trtol 14 by 0.07 dB, both more than the 0.05 dB that a change of step control
may move a figure, for 3 to 6 % more saving. The wanted-over-image figure cannot judge such a change:
read from one record (the 8 ps run, started at 0 ns) with 30, 40, 50 and 60 ns of settling it gives
81.76, 81.86, 81.68 and 81.56 dB, while gain, S11 and power agree to the last digit. At 82 dB the image is
4 / (e^2 + p^2) of the wanted tone, so imbalances of a few ten-thousandths of a dB move it by tenths of a
dB. With 20 ns of settling the same record still passed the settling test but gave 74.1 dB and four
times the gain imbalance, so 40 ns keeps a margin. Neither `.options bypass=1` nor `bypass=0` changed the
iteration count or the CPU time of a 40 ns run: the kit's transistors are PSP through OSDI, whose
evaluation ngspice does not bypass, and device evaluation is 87 % of the run (`rusage all`). KLU saves
5 to 9 %, and reltol 2e-3 changed the iterations by 1 %.

The new deck at every corner (`signoff sim signoff/humiq.toml rx model --corner tt,slow,cold,fast -j 8`
on f444eae, with the exact reduction, 2026-12-22) against the CI run of ae5a641:

| corner | gain_db | s11_db | gain_imb_db | phase_imb_deg | power_mw | model gain_rx_db | model gain_err_db |
|---|---|---|---|---|---|---|---|
| tt | 22.335 (22.332) | -19.331 (-19.370) | 0.00059 (0.00051) | 0.0084 (0.0087) | 17.225 (17.211) | 22.335 (22.332) | 0.171 (0.174) |
| slow | 21.552 (21.551) | -15.677 (-15.679) | 0.00126 (0.00150) | 0.0091 (0.0102) | 13.343 (13.340) | 21.552 (21.551) | 0.283 (0.284) |
| cold | 21.870 (21.868) | -18.273 (-18.271) | 0.00158 (0.00164) | 0.0093 (0.0095) | 11.224 (11.223) | 21.870 (21.868) | 0.227 (0.229) |
| fast | 22.251 (22.244) | -13.303 (-13.342) | 0.00024 (0.00064) | 0.0051 (0.0051) | 22.021 (21.989) | 22.251 (22.244) | 0.157 (0.164) |

Every figure is within 0.05 dB and 0.05 deg of its old value at every corner. The model bench's receiver
run, 90 ns and fitted over its last 50 ns, gives the rx bench's gain to the last digit printed.

## Extracted core

Magic's netlist of tia_core draws every gate finger as its own transistor and carries about a thousand
capacitors, a third of them on metal that touches no device. Simulated as it is, it tripled the rx run
(21.5 CPU-minutes at fast) and took 7 minutes for one corner of tia_loop. layout/reduce.py writes the
netlist that the sign-off simulates (`extracted` in signoff/humiq.toml and signoff/tia_core.toml).
The fingers of each group of parallel devices go back into the schematic's unit devices, with their
junction areas added, so that mismatch is drawn per unit as in the schematic. This is done only where
every drawn finger has the schematic's finger width within 1 % and the group has the schematic's finger
count. Otherwise the reduction fails and names the group, as it does for a group of the schematic that
is not drawn. Shorted dummies have no counterpart and stay one device each. Every capacitor on a device
or port node is kept. Metal that only capacitors reach is eliminated by star-mesh, which is exact; mesh
capacitors under 1 aF are left out and counted as lost, and the reduction fails when more than 1 % of
Magic's capacitance would be lost. A floating piece whose capacitors all end on one net carries no
charge, so it is removed without an equivalent and counted apart from the loss. The script prints each
surviving net's capacitance in Magic's netlist and as written, with the totals.

`make extracted` on the layout of ae5a641 (2026-12-22) gave the figures below. The earlier reduction,
which left out capacitors under 1 fF and floating metal, and Magic's netlist simulated whole in place of
the reduced one are shown for comparison. tia_loop and noise are `signoff sim signoff/humiq.toml BENCH
--corner tt -j 1`, timed by `/usr/bin/time`.

| netlist | devices | nodes | capacitors | capacitance | tia_loop DM / CM margin, least | tia_loop CPU-s | noise figure | noise CPU-s |
|---|---|---|---|---|---|---|---|---|
| Magic's | 2842 | 124 | 932 | 7474 fF | 62.53 / 58.90 deg | 606 | 7.6852 dB | 18.9 |
| earlier reduction | 227 | 72 | 207 | 7237 fF (237 fF left out) | 61.81 / 58.18 deg | 27.3 | 7.6867 dB | 10.3 |
| exact reduction | 227 | 72 | 606 | 7325 fF (0.027 fF lost) | 61.86 / 58.23 deg | 29.9 | 7.6867 dB | 10.2 |

The 51 floating nodes were all eliminated, and 149 fF of Magic's capacitance went in series through
them; none hung from one net alone. The exact reduction moves every tia_loop margin up by 0.05 to
0.07 deg, towards Magic's whole netlist, and the noise figure by 0.00002 dB. The 0.7 deg that remains
between the reduced netlist and Magic's comes from the merged devices, since the written capacitors are
an exact equivalent of Magic's but for 0.027 fF. On the TIA as drawn before its noise change, the
earlier reduction gave the same rx figures as Magic's whole netlist within 0.002 dB and 0.0002 deg at
fast.
