# Design failures

Each failure met while designing, with its cause and its fix. Figures are from the schematic, at the
bench and corner named.

## testbuf and tmux

- **buf_pm 43 deg on the first cut** (buf_loop, tt). Cause: 40 uA of output quiescent current gave about
  0.4 mS, so the output pole into 20 pF sat at 3 MHz, beside the 2.7 MHz crossover. Fix: 100 uA quiescent
  with wider output devices (PMOS 100/0.5, NMOS 200/0.5) and 8 kohm rppd nulling resistors in series with
  the 2 pF Miller capacitors; 66 to 70 deg at every corner.
- **Buffer offset sigma 0.77 mV** (buf, tt, 30 samples; 3 sigma 2.36 mV against the 2.4 mV budget). Cause:
  at L = 1 um the kit's length spread, which does not shrink with area, moved each input-pair current by
  0.3 %; the folded sinks also had 0.6 of the pair's gm. Fix: pair 150/2 um (300 um2), tail 20 uA, sinks
  28/14 um; sigma 0.37 mV.
- **buf_wake at cold not settled at 2 us** (tens of mV of overshoot, 0.2 mV left). Cause: the tail mirror
  came up 0.3 us before the large folded-sink gate line, pumped the folding nodes to 2.3 V, cut off the
  cascodes, and the floating NMOS charged the output NMOS gate high. Fix: the tail is derived from the sink
  line, and the PMOS bias line uses small units; within 0.3 mV 1.07 us after enable at cold (1.18 us once
  the parking switches below went in).
- **Mux mid-range on-resistance 17 kohm** at ss, 1.08 V, -20 C (own deck, gates 2/4 um): both devices weak
  at 0.5 to 0.6 V. Fix: 4/8 um gates, 6.6 kohm, with 9 fF off on each input.

## lo_gen

- **A subcircuit parameter named `ln` stopped the netlist.** Cause: ngspice reads `ln` as the logarithm
  ("Expression err: ln"). Fix: the parameter was renamed.
- **Pulses 310 ps wide (60 ps of overlap) with 52 ps edges** (lo_mc, tt). Cause: fan-out of 3.5 and unequal
  rise and fall paths through the NAND and the drivers. Fix: fan-out about 2.8, with the n/p ratios of the
  first and third driver inverters trimming the width.
- **At slow the select arrived after the clock edge and cut the pulses.** Cause: too many gates behind the
  latch (pass gate, two inverters, NAND, inverter) with small devices. Fix: one NOR for the lo_en gating,
  latch devices twice as wide, and the latches clocked one stage earlier.
- **lo0 and lo180 widths 12 ps apart at slow.** Cause: the latches' state-dependent gate charge kicked the
  retiming clock every other period. Fix: the divider has its own clock inverters, driven from the pins.
- **LO phase sigma 0.76 deg** (lo_mc, tt, 30 samples; row 0.667). Cause: the kit draws the L and W offsets
  of a device once per device, not scaled with its area; with them zeroed the sigma was 0.13 deg. Fix: each
  device on an edge path is four unit devices (0.47 deg), then the cross-coupled clock chains (0.31 deg).
- **CLKP/CLKN skew gave 0.36 deg a ps** (lo_skew, tt), leaving 0.7 ps of input skew in the phase budget.
  Cause: lo0/lo180 are timed by CLKP alone and lo90/lo270 by CLKN alone. Fix: the two clock chains are
  cross-coupled at half strength at both stages, so each edge follows the crossing of the two inputs:
  0.038 deg a ps.
- **lo_mc's record was refused by measure/lo.py.** Cause: a record of exactly four LO periods read as too
  short by rounding, and at slow the first lo0 pulse of the window came late. Fix: the deck saves 2.45 to
  6.55 ns, and measure/lo.py now anchors its periods on the latest lo0 pulse that leaves room for all four
  phases.
- **The power line printed a whole vector.** Cause: `{vdd}` inside a `let` of the control section. Fix: the
  supply voltage is taken by `meas avg v(vdd)`.

## tia, tia_core and bias

- **Bias current 2.4 times too high, VCM 0.71 V** (startup, tt). Cause: the beta multiplier ran in moderate
  inversion, far from the n VT ln K / R estimate. Fix: MN1 20u/1u with K = 4 and RBM 2 um x 46 um give
  10 uA and VCM 0.295 V.
- **Output common mode 40 to 90 mV above VCM.** Cause: the fixed-load share did not match the pair current,
  and 10 kohm of degeneration left the CMFB transconductance at 0.12 mS. Fix: a re-centred reference, a
  40 % CMFB share, 2 kohm of degeneration.
- **CM phase margin 47 to 49 deg** (tia_loop, tt). Cause: the pole of the CMFB diode node (2u/2u loads) and
  the CMFB gate capacitance on the sense node. Fix: CMFB loads at L = 1 um, sense capacitors from 96 fF to
  0.29 pF: 74 to 76 deg.
- **Loop gain at 10 MHz only 4.5 to 6.1 in receive loading** (tia_loop, tt). Cause: the receive feedback
  factor at 10 MHz is about 0.075, below the budget's assumption. Fix: smaller Miller capacitor and twice
  the input pair: GBW 1.15 GHz (above the 600 to 800 MHz budget), loop gain 8.6 at tt.
- **A second stable state with both outputs at VDD** (tia_recover, tt: with the detector's gate grounded the
  outputs stayed at 1.2 V for 2 us). Cause: R_F lifts the OTA inputs, the PMOS pair turns off, and nothing
  pulls the common mode down. Fix: a common-mode detector on the sensed output common mode drives two PMOS
  injectors into the first-stage outputs; the TIAs return in 0.09 to 0.16 us at every corner.
- **CM loop phase margin -31 deg after the input pair was doubled.** Cause: scaling both the fixed-load
  reference and the loads made the fixed loads sink 192 uA against 154 uA from the pair. Fix: the 11u/1u
  reference kept with the 16u/4u loads.
- **TIA common-mode start-up 0.25 us at tt and 0.27 us at slow**, near the 0.3 us budget. Cause: the 40 uA
  bank diode slewed about 10 pF of gate line and 2 pF of filter, and 2 pF on VCM. Fix: 0.5 pF on the line,
  second-stage loads 260u/0.25u, 1 pF on VCM: 0.14 us at tt, 0.20 us at slow.
- **The bank's 2 kohm rppd had its body terminal on VDD** (found by reading cells/tia_core.sp). Cause: the
  bank subcircuit had no ground port, so the resistor's substrate terminal went to the only rail there.
  Fix: tia_bank takes vss and the resistor's body goes to the substrate; tia_loop and tia_offset at tt
  gave the same margins and offsets after the change.
- **tia_loop stopped with "unknown subckt tia_bank".** Cause: signoff passes in only the cells that a deck
  instantiates by name. Fix: the deck also instantiates a whole tia_core, and checks that its split copy
  biases the same (op_match_mv).
- **The startup post gave no figure.** Cause: measure/startup.py refuses a quantity without an absolute
  window. Fix: the windows stand in the post lines of startup and tia_recover in signoff/humiq.toml.
- **Noise, attempt 1: loop gain at 10 MHz 4.5 at slow** (tia_loop; noise at tt 8.38 dB). Sizes: pair 8 x
  200u/0.2u a side (0.73 mA, gm 16 mS), tail 10 units, loads 4 x 13u/2u fixed and 4 x 3.2u/1u steered,
  R_B 10u x 2.3u, Cc 1.3 pF. Cause: Cc had been scaled with the pair's gm to hold the GBW, but the lower
  R_B lowers the receive feedback factor. Fix: Cc 0.9 pF, loop gain 6.3 (slow) to 9.3 (fast), margins 66
  deg or more; noise 8.33 dB at tt. The first cut also sat 59 mV above VCM: the fixed loads' diode sets
  the share that the CMFB must steer, and its width now centres the output CM.
- **Noise, attempt 2: 8.07 dB at tt but 9.55 dB at slow** (noise; 8.24 cold, 6.90 fast). Sizes: pair 10
  units a side, R_B 10u x 2.1u (61.5 ohm), otherwise attempt 1. Cause: at slow the pair's gm falls with
  the bias current and the temperature, and at 358 K every internal source counts 1.23 times against the
  290 K reference. For 8 dB at slow the internal shares must sum to 3.3 source shares; R_B, the switches
  and R_F alone make 2.0 of them. Fix: none inside the plan; attempt 3 spends the rest of the power on the
  pair.
- **Noise, attempt 3: 7.66 dB at tt, 9.03 dB at slow** (noise; 7.77 cold, 6.54 fast; kept). Sizes:
  second stage 0.51 mA (120u/0.3u over 90u/0.25u), tail 13 units (1.92 mA), 5 fixed and 6 steered
  loads, Cc 1.0 pF. Output noise at tt: pair 35 %, loads 7 %, R_B 27 %, source 22 %, R_F 5 %, the
  rest 5 %. The whole receiver (rx): gain 22.27 dB and S11 -13.23 dB at fast, 22.37 dB, -18.92 dB and
  17.22 mW at tt, 21.67 dB and -16.30 dB at slow; not run at cold. The steps on the way, each with its
  cause and fix:
  - 6 fixed loads and a 25 % steered share put the output CM 102 mV above VCM at cold (noise): the
    fixed-load ratio drifts with temperature. 5 fixed loads, 6 steered units and 1 kohm of CMFB
    degeneration: 37 mV below to 33 mV above.
  - That CMFB gain left a CM margin of 49 deg at cold (tia_loop): the vcmfb node's pole on 3.2u/1u
    units. Steered units and their diode at 1.6u/0.5u: 67 deg.
  - The operating point at slow held both outputs at 1.08 V (noise): the 6u/0.13u injectors gave 580 uA
    against 580 uA of fixed loads. 12u injectors; tia_recover 0.13 to 0.18 us.
  - With 16u injectors the startup run at fast, 100 us ramp, stopped with "timestep too small" at VDD
    0.77 V, where the recovery loop is active. 12u, 8u and 10u all ran through; 12u kept.
- **The OTA's DC gain is 50 to 53 dB, not above 60 dB** (gm/gds products at the operating point of the
  noise deck: 49.7 dB slow, 51.1 tt, 53.0 cold, 51.5 fast; the first landing had 49.6 dB at tt). Cause:
  the short wide pair that sets the noise has a low output resistance, and R_F loads the second stage.
  A 240u/0.6u second stage gave only 51.6 dB at tt, dropped x1 to 0.31 V and cost 5 deg of DM margin.
  Fix: none inside the plan; 60 dB needs cascoded first-stage devices, a change of topology.
- **Output common mode 0.113 V at the crossing fast_hot** (ff, 1.08 V, 85 C, passives bcs; tia_offset,
  schematic), outside the 0.15 to 0.45 V window, with the low-noise TIA: tia_loop found 0.42 of loop gain at
  1 kHz, tia_recover and startup gave no figure, path gain fell to 19.5 dB (path_mc) and the offset bench's
  noise gain to 6.1. Cause: the CMFB ran out of range. The operating point of the noise deck at fast_hot
  against tt shows the hot bank current giving the pair 1.26 mA a side (0.96 mA at tt) against 0.74 mA of
  fixed loads, which sit at the edge of saturation with x1 near 0.35 V. Each 1.6u/0.5u steered unit then had
  to sink 87 uA (57 uA at tt), which took vcmfb to 0.70 V, above ocm + |Vtp| of M7. M7 went into triode
  (Vds 0.09 V) and the CM loop lost its gain, so the outputs fell until M5 entered triode at 0.11 V, and R_F
  took the OTA inputs down with them, leaving the pair 0.09 V of Vsd against 0.15 V of Vdsat. Fix: the
  steered units and their diodes at 3.2u/0.5u, two 1.6u fingers each, so that the unit counts and the
  arrays stay as drawn. vcmfb is 0.54 V and the outputs 0.263 V at fast_hot. Every crossing gives its
  figures again (path gain 25.8 dB and noise gain 13.8 at fast_hot). The cost is 0.02 dB of noise at tt
  (7.68 dB; loads 7.3 % of the output noise against 6.8 %) and 4 deg of CM margin at cold (63 deg). On
  the extracted core the CM margin at cold fell from 55.7 to 53.6 deg (tia_loop). Three other fixes were
  tried. A 1.95u load-reference diode also held fast_hot (0.276 V), but it lifted the CM to 0.342 V at tt
  and cost 0.15 dB of noise at slow. Steered units at 2.4u/0.5u left 5.4 of loop gain at 10 MHz at
  fast_hot, against 6.0 at 3.2u. At 2.56u/0.4u the CM margin at cold was 67 deg, but the loop gain at
  fast_hot was 5.8 and the noise 7.70 dB at tt.

## The whole receiver

- **The receiver's operating point failed at cold** (rx, cold: "Transient op failed, timestep too small"; at
  tt every DC method failed and only the transient operating point recovered). Cause: with buf_en low the
  test buffer cut its bias lines but left inner nodes (f1, f2, e1, tail, s7, s8, fbx, rn1, rp1) with every
  device on them off, so they floated. Shown by a copy of the deck with 1 Mohm bench resistors on those
  nodes, which converged at once. Fix: minimum hv park switches driven by the level-shifted enable hold each
  node at its nearer rail (the tail at vss, so the input pair stays off); every DC method now converges at
  cold, tt and fast, and VDDIO draws 3 nA off at ff, 85 C, 3.6 V.
- **rx cost 18.3 CPU-minutes at tt** (2 ps steps, reltol 1e-4, 100 ns of settling), so four corners and
  the model's comparison would not fit CI. Cause: the step limit and tolerance, not the circuit. Fix:
  60 ns of settling, 5 ps steps, reltol 1e-3 with trapezoidal integration: 7.6 CPU-minutes at tt and 7.7
  at fast with the same figures (doc/rx_runtime.md).
- **S11 moved 0.077 dB with gear at reltol 1e-3** (rx, tt, schematic). Cause: the reflected wave is the
  difference of two nearly equal waves, and gear's integration error at 5 ps steps reached it. Fix:
  trapezoidal integration at the same step, 0.018 dB from the 2 ps run.
- **rx took 21.5 CPU-minutes at fast on Magic's netlist of tia_core, tia_loop 7 minutes a corner.**
  Cause: every gate finger extracted as its own transistor, and about 500 small capacitors on metal
  pieces that touch no device, which left the operating point to gmin stepping. Fix: layout/reduce.py
  merges the fingers into the schematic's units and leaves out capacitors under 1 fF and floating metal:
  7.5 CPU-minutes with the same figures, tia_loop in 16 CPU-seconds. That left out 3.2 % of Magic's
  capacitance with no bound (237 of 7474 fF on the layout of ae5a641), and wrote fingers of any width
  back as the schematic's units. The reduction now checks each group's finger width and count, keeps
  every capacitor on a device node and eliminates floating metal exactly (Cost of the whole-receiver
  run, Extracted core).
- **The sequencer never left its unknown state under d_cosim** (a short check deck of the selftest
  wrapper, rst_n low from time 0): lo_en, tst and every select kept their first value. Cause: Icarus
  applies d_cosim's inputs before any process waits on them, so a reset held low from the start is never
  an edge to `negedge rst_n`. Fix: the wrapper benches/selftest_seq.sv passes rst_n to the sequencer 1 ps
  late, which the sequencer sees as a falling edge from X.
- **The selftest run's clocked part ran at half speed** (the first 40 ns at tt, tia_core extracted: 124
  CPU-seconds). Cause: with any XSPICE device in the circuit, ngspice lowers trtol from 7 to 1 for every
  device. Fix: `set xtrtol=7` before the run keeps the default of the other benches: 59 CPU-seconds for
  the same 40 ns, and 5.9 to 7.3 CPU-minutes for the whole 24 us run against its budget of 8.

## tia_core layout

- **Every cap_cmim top plate open in LVS** (signoff extract, first draw). Cause: the PCell's TopMetal1
  plate ends 0.07 um inside the MIM edge at 14 um and 0.04 um outside it at 10 um, so a TopMetal1 tab
  drawn from the MIM edge outwards missed some plates. Fix: the tab starts 1 um inside the plate.
- **MIM.g on C_BB2** (signoff run signoff/tia_core.toml, drc): one 81.6 um square is 6659 um2, against
  5625 um2 for one MIM. Fix: two 57.7 um squares in parallel on each OTA input, which LVS merges into the
  schematic's one.
- **LU.a and LU.b, 34 and 12 points further than 20 um from a tie** (same check), with ties only at the
  row ends. Fix: tie strips below and above every group of transistors (ntap1 on the well's net, ptap1
  on vss), joined at the group's left end; the one below came when a draw with 20 um fingers failed
  LU.a.
- **core_offset read 7 % low from port voltages alone** (first sizes). Cause: the OTA's DC gain under
  R_F was only 140 to 175, so its input stands short of the offset by outd/A. Checked on tia_offset's
  own deck with the port formula added (schematic, tt, the same 30 draws): 0.927 of vos_mv on average.
  Fix: a second operating point with 40 uA pushed from bbin to bbip gives A, and vos = vin + outd/A; in
  the same check it agreed with vos_mv within 9 uV in every sample (sigma 0.521 against 0.519 mV), and
  within 7.4 uV with the quieter TIA's final sizes (0.294 against 0.292 mV).
- **Output common mode 0.47 V extracted against 0.28 V on the schematic** (core_offset, tt, nominal
  sample), in a draw with the quieter TIA's sizes (its bank diode two 10u/1u units). Cause: the diode
  was drawn as one 20 um finger; the kit's model gives it 0.608 V of gate voltage at 40 uA against
  0.631 V for two 10 um fingers, so every mirror on the bank line ran about 5 % high and the PMOS
  second-stage loads lifted the outputs. Fix: every drawn unit keeps the schematic's finger width, and
  an odd count of tail units is drawn as twice as many half units of whole fingers; the draw then gave
  0.277 V, as the schematic.
- **Wiring about as large as R_B in series with it** (design review, by the kit's sheet figures, on the
  core drawn on 0.5 um tracks): R_B reached its channel through about 30 um of 0.2 um Metal2 and single
  vias, about 63 ohm; R_Z got 12 % more; the I TIA's supply current crossed the Q half, about 7 mV on its
  vss. Cause: every net ran on 0.5 um tracks joined by single vias, each resistor sat where its row put
  it, and the supply ports were labelled at one end of the spine. Fix: the resistors sit at the edges of
  their channels with Metal1 pads and via arrays on both heads; in and out run on TopMetal1 straps (8 and
  3 um), z on TopMetal1 and bb on a 4 um Metal3 strap beside R_B and the tst gate, with via arrays over
  every crossing; the supply and bias ports are labelled at the bank. By hand from the drawn straps and
  the kit's figures (Metal2 to Metal5 88, TopMetal1 18 mohm a square, 9 ohm a via, 2.2 ohm a TopVia1)
  the wiring in series with R_B is 0.90 ohm (1.5 %) and with R_Z 10.4 ohm (1.9 %). With the tst gate it
  is 2.7 ohm (4.6 %), over the 2 % rule (signoff/pending, tia_core_wiring). `make rc-check`, which would
  show the rows with wire resistance, has not yet run to its end (signoff/pending, rc_check).
- **The pair's centroid did not cancel the tail's own IR drop** (design review): its rows held A:B as
  3:2, 2:3, 2:3, 3:2 on a tail strap fed from one end, about 0.28 mV of systematic offset. Fix: five rows
  of four units, ABBA and BAAB, each row's tail track fed at the array's centre by a Metal4 strap from
  the bank; the fixed loads are drawn finger by finger in ABBA order.
- **Differential loop margin 51.2 deg at cold** (tia_loop, extracted, first draw on straps; 55.7 deg on
  0.5 um tracks). Cause: the straps and a via column on every finger added about 185 fF to each output
  and 345 fF to each first-stage node (Magic, capacitance only). Fix: via columns only on the output
  stage and the tst gate, whose wiring is in series with R_Z and the switch; 3 um TopMetal1 for out and
  4 um spine columns; 52.5 deg with the earlier reduction, 52.8 deg in the CI run named in the README
  (signoff/pending, tia_pm_target).
- **Slt.c on Metal5** (signoff run signoff/tia_core.toml, drc): the feed of the vss plane under C_BB2, one
  Metal5 region 81 um tall over the spine, was wider than 30 um without slits. Fix: the feed is cut into
  strips 20 um tall, each tied to every vss column by a via array.

## Planted faults

- **The testbuf nulling resistors left out were not caught** (buf_loop, every corner, schematic): buf_pm
  read 46.1 deg at fast and 47 to 50 deg elsewhere, above 45. The nulling zero buys about 20 deg, but the
  margin without it still passes, so that slip is no test of the row. The planted fault is the Miller
  capacitors drawn ten times too small, which leaves 2 to 8 deg.
- **The bias start-up device tied off was not caught** (startup, every corner, schematic, with the TIA
  before its noise change): bias_startup read 0.56 us at cold on the 0.1 us ramp, against 0.20 us with
  it. The beta multiplier leaves its zero state in the simulation without help, so the startup bench does
  not show that the start-up device is needed (signoff/pending, startup_zero_state).
- **The first LO driver's n and p widths swapped were not caught** (lo_mc, every corner, schematic, no
  mismatch): the slip narrows the LO pulses (147 ps at slow through VDD/2, against 237 ps), so the gap
  through 0.7 V grew to 38 to 116 ps and lo_nonoverlap, a lower bound, still passed. The narrower pulses
  would only show in the conversion gain, a whole-receiver row. The planted fault swaps the second
  driver's widths instead, which widens the pulses into an overlap (-48 ps at cold), so lo_nonoverlap
  fails at every corner in about 35 s a corner.
