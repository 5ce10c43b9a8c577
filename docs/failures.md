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

## The whole receiver

- **The receiver's operating point failed at cold** (rx, cold: "Transient op failed, timestep too small"; at
  tt every DC method failed and only the transient operating point recovered). Cause: with buf_en low the
  test buffer cut its bias lines but left inner nodes (f1, f2, e1, tail, s7, s8, fbx, rn1, rp1) with every
  device on them off, so they floated. Shown by a copy of the deck with 1 Mohm bench resistors on those
  nodes, which converged at once. Fix: minimum hv park switches driven by the level-shifted enable hold each
  node at its nearer rail (the tail at vss, so the input pair stays off); every DC method now converges at
  cold, tt and fast, and VDDIO draws 3 nA off at ff, 85 C, 3.6 V.
