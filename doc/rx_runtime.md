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
capacitors, half of them on metal that touches no device. Simulated as it is, it tripled the rx run
(21.5 CPU-minutes at fast) and took 7 minutes for one corner of tia_loop. layout/reduce.py writes the
netlist that the sign-off simulates (`extracted` in signoff/humiq.toml and signoff/tia_core.toml): the
fingers of each group of parallel devices go back into the schematic's unit devices, with their
junction areas added, so that mismatch is drawn per unit as in the schematic; capacitors under 1 fF and
those on metal that no device touches are left out (239 of 3522 fF in that netlist). The reduced
netlist gave the same rx figures within 0.002 dB and 0.0002 deg at fast, and tia_loop at tt in 16 CPU-seconds
with phase margins 0.8 deg (DM) and 0.7 deg (CM) below those of Magic's whole netlist.
