# Cost of the whole-receiver run

The rx bench is the longest run of the sign-off: one transient of the whole receiver at each corner. It
must cost at most 10 CPU-minutes at its slowest corner, with tia_core extracted, so that CI fits its
150 CPU-minutes.

## Settings

The deck runs 260 ns of transient: 60 ns of settling from the operating point, then the 200 ns window
(two IF periods) that measure/rx.py reads. Its own `.options reltol=1e-3 method=trap` follows the
sign-off's option line and so replaces it for this deck alone, and the largest step is 5 ps. The
measurement still refuses a window whose two IF periods differ by more than 0.05 dB or 0.2 deg, or
whose output DC moves by more than 1 mV, so a run that has not settled in 60 ns gives no figure.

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
