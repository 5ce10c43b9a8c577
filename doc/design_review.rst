Design review
=============

Each case that a review of the architecture found, with its severity, the fix or the reason for none, and
the test or run that covers it. R1 to R9 come from the review of the first plan, C1 to C3 from a second
reading of the plan and the specification, D1 to D9 from the review of the plan's changes after the
first landing (noise, budgets, CI time, the model bench and the drawn core), E1 to E8 from the review of
the drawn core, the model and the sequencer as landed, and G1 to G5 from the review of the plan for
rf_core. Cases marked P were found while the project worked on the cases above. Figures stand in the README,
each with the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - R1
     - the switch map put the wanted tone at -10 MHz
     - serious
     - Q polarity swapped in the switch map, so I leads Q and I + jQ carries +10 MHz
     - tests/test_rx.py::test_sideband_sign_follows_quadrature (tone above and below the LO); rows
       rx_sideband_tt and rx_sideband
   * - R2
     - S11 and gain formulas took the OTA gain as real, which put S11 at about -5 dB at fast
     - serious
     - R_B between the switch node and the OTA input gives Zin its real part; C_BB split in two
     - rows s11 and conv_gain at every corner
   * - R3
     - path gain and phase followed the OTA's GBW mismatch
     - serious
     - loop gain at 10 MHz >= 6 in receive loading; both tails from one common-centroid bank
     - rows path_gain_sigma, path_phase_sigma and the two imbalance goals; loop_gain_10m printed by
       tia_loop
   * - R4
     - switch Ron, gate load and power could not all hold at cold
     - serious
     - VCM about 0.3 V; Ron <= 25 ohm at cold; LO power written as a tally in lo_gen
     - row power; s11 and conv_gain at cold; the tally in cells/lo_gen.sp
   * - R5
     - TIA stability shown only in receive loading
     - serious
     - both margins judged in receive, LO-off and tst loading
     - rows tia_pm_dm and tia_pm_cm, three loadings, every corner; seq_tb checks that TST closes one
       cycle before LO_EN falls and opens one cycle after it rises
   * - R6
     - the rx window could fall inside start-up, and rx cost too much
     - serious
     - rx starts from the operating point; the measurement refuses an unsettled window
     - tests/test_rx.py::test_unsettled_amplitude_fails and ::test_dc_drift_fails; rx CPU time in
       doc/rx_runtime.md
   * - R7
     - the start-up figure went negative on the 100 us ramp
     - serious
     - t_start = max(0, last entry into the band minus VDD settled within 1 %)
     - tests/test_startup.py; row bias_startup at both ramps
   * - R8
     - the first self-test reading came while the buffer was waking
     - serious
     - one full settling count before the first step; the disabled buffer parks its nodes
     - project row buf_wake at slow and cold; seq_tb checks the full settling count before the first
       select; project row selftest reads every node through the woken buffer at tt
   * - R9
     - the buffer error budget summed to exactly 5 mV
     - serious
     - 3.5 mV budget with margin for the systematic offset and the gain at the ends
     - row buffer_error at every corner and input; aol_low_db and aol_high_db printed by buf_loop
   * - C1
     - a TIA has a second stable state with its outputs at VDD, which no bench could find
     - serious
     - a common-mode detector drives two PMOS injectors into the first-stage outputs
     - project row tia_recover at every corner; startup judges cm_i and cm_q
   * - C2
     - CLKP/CLKN skew became I/Q phase error directly (0.36 deg a ps)
     - serious
     - the two clock chains are cross-coupled at half strength at both stages
     - project row lo_skew_sensitivity at every corner
   * - C3
     - a bias that never starts could score 0 us, its bands centred on its own dead values
     - serious
     - bands centred on the healthy value, held to an absolute window
     - tests/test_startup.py::test_dead_bias_fails and ::test_dead_operating_point_fails_on_its_window
   * - D1
     - an OTA with a mostly real gain could hold neither the loop gain nor the matching
     - serious
     - the OTA stays integrating with loop gain >= 6 at 10 MHz; R_B falls only as far as S11 at fast
       allows; the pair's gm rises instead
     - noise at every corner; s11 at fast; loop_gain_10m of tia_loop; path_mc sigma rows
   * - D2
     - with tst closed and a low-gain OTA the offset reads low
     - serious
     - removed with D1, which keeps the loop integrating; the DC gain came out at 50 to 53 dB, not the
       60 dB planned (signoff/pending, tia_dc_gain_budget), so the offset is never read against a
       computed gain
     - tia_offset and core_offset open the OTA's + input inside the core and divide by the noise gain
       found in the same run; tia_pm_dm in tst loading
   * - D3
     - CI no longer fitted its CPU budget
     - serious
     - at most eight whole-receiver transients, each <= 10 CPU-minutes at its slowest corner; no fault
       reruns a whole-receiver bench
     - the CPU-minutes that .ci/run prints (63.4 in the run named in the README, against a budget of
       72.9 there; doc/ci_cost.md); rx timed at tt before and after in doc/rx_runtime.md; the model
       bench's receiver run stops after 90 ns
   * - D4
     - LO widths at VDD/2 overstate the model's gain at slow
     - minor
     - the model takes widths through 0.7 V; lo_mc keeps VDD/2 for the I/Q ratio
     - row model_gain_agreement at every corner, slow included (0.28 dB there in the run named in the
       README)
   * - D5
     - a slip patched into cells/tia.sp no longer reaches the rows once the core is drawn
     - minor
     - circuit faults go into blocks that stay schematic
     - the [[fault]] entries on testbuf (Miller capacitors ten times too small), caught by buf_pm, and
       on lo_gen (a driver's n and p widths swapped, which widens the LO pulses that the model takes),
       caught by lo_nonoverlap; each row's bench takes under a minute a corner
   * - D6
     - a wrong parking rail breaks the off current or the mux
     - minor
     - ib_buf cut from the buffer's mirror by a series switch; the buffer input is never driven by it
     - iddio_off_ua printed by buf_wake; rx power at tt
   * - D7
     - two power totals disagreed
     - minor
     - 17.8 mW in both places
     - row power at tt
   * - D8
     - an unmet stretch row left in pending holds every release
     - minor
     - after three recorded attempts the row is marked out of reach in the locked limits and stays printed
     - signoff/pending at a release
   * - D9
     - the plan said that the noise bench holds one switch on
     - minor
     - the wording names the two lo0 switches, as the bench has them
     - benches/noise.sp
   * - E3
     - lo_skew printed a passing figure when its measurements failed
     - serious
     - the two skewed runs write the LO waveforms, and measure/lo_skew.py times the pulse centres with
       lo.py's timing, which fails on a missing or extra edge; the row is still judged on its upper side
       only
     - tests/test_lo.py (a missing record, a record too short for two periods, the sign both ways); row
       lo_skew_sensitivity at every corner. Open: the lower bound of the row
   * - E4
     - wiring in series with R_B was as large as R_B, and the extraction that CI simulates has no
       resistance
     - serious
     - TopMetal1 straps and via arrays on the bb, in, out and z nets, each resistor at its channel's
       edge, supplies labelled on both halves
     - `make rc-check`: conv_gain, s11, nf and both tia_loop margins at tt, slow and fast with wire
       resistance against the capacitance-only netlist (doc/rc_check.md). Open: the check has not run to
       its end (its rx runs on Magic's unreduced netlist with wire resistance), and the tst gate's series
       wiring is 3.1 ohm against 1.2 ohm (signoff/pending, rc_check and tia_core_wiring)
   * - E5
     - the netlist reduction could hide a finger that differs from the schematic, and dropped capacitance
       with no bound
     - serious
     - layout/reduce.py merges fingers only where the drawn finger width and count equal the schematic's,
       keeps every capacitor on a device node, eliminates capacitor-only nodes by star-mesh, prints the
       capacitance per net and fails above 1 % lost
     - tests/test_reduce.py: a floating node and a chain of two with known answers, a 20 um finger
       against 10 um, a garbled line, a case over the 1 % bound; `make extracted` on every CI run
   * - E8
     - the pair's common centroid did not cancel the tail strap's own IR drop
     - moderate
     - every pair row holds equal A and B counts and the tail strap is fed at the array's centre; the
       fixed loads in ABBA order; C_F split and cross-coupled
     - core_offset (signoff/tia_core.toml) and tia_offset on the redrawn core: 0.21 and 0.31 mV sigma in
       the run named in the README (0.24 and 0.27 mV on the core as drawn before). A sigma cannot show the
       tail strap's IR drop, and the capacitance-only netlist has none; the rc netlist's nominal offset
       has not been run
   * - G5
     - CI went over its CPU budget, before rf_core adds its extraction and LO benches
     - serious
     - the budget as a ratio to ae5a641's rx at tt on the same machine; rx, the model bench's receiver
       run, the LO benches and the buffer benches cut with their figures unchanged; reduce.py takes the
       cell as a parameter
     - the CPU-minutes that .ci/run prints against its budget; the table of doc/ci_cost.md
   * - P1
     - the sequencer's stock flow spent three of its four CPU-minutes in the detailed router on one
       violation at a placement density of 0.6
     - minor
     - placement density 0.5, which routes clean in six iterations
     - row seq_route_violations; the flow's CPU in doc/ci_cost.md
   * - P2
     - the wanted-over-image figure near 82 dB moves by up to 0.3 dB with the window's position alone,
       so it cannot judge a change of step control
     - minor
     - step control is judged by gain, S11, power and the two imbalances, and the sideband figure is
       held only to its row
     - doc/ci_cost.md (the same record read from 30 to 60 ns of settling)
   * - P3
     - datasheet claims wider than the runs: TST and LO_EN, tester limits, sampling edge, duty
       allowance, output common mode
     - moderate
     - restated as the runs show
     - rows seq_failures and tia_cm_fast_hot; fast and hot readings and slow and cold clock not run
