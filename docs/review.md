# Review table

Each serious finding of the design reviews of the architecture, with the test or run in this project
that shows it, and its status now. "Met" means the named run printed a passing figure at the corners
named; every figure names the run that made it and says schematic, extracted or model.

## First review (the architecture's design review, findings R1 to R9)

| # | finding | test or run that shows it | status |
|---|---|---|---|
| R1 | switch map put the wanted tone at -10 MHz | tests/test_rx.py::test_sideband_sign_follows_quadrature (Q leading reads negative, Q lagging positive); row rx_sideband_tt on the rx bench | met: the tests pass; rx_sideband_tt 81.6 dB and rx_sideband >= 78.9 dB at every corner (schematic, signoff run) |
| R2 | S11 and gain formulas took the OTA gain as real | rows s11 and conv_gain on the rx bench at every corner | met: s11 -11.5 dB worst (slow), conv_gain 20.2 dB worst (slow), both at all four corners (schematic, signoff run) |
| R3 | path gain and phase followed OTA GBW mismatch | rows path_gain_sigma, path_phase_sigma (path_mc, 30 samples) and the goals iq_gain_imbalance_db, iq_phase_imbalance_deg; t10m printed by tia_loop | met: path sigma 0.019 dB and 0.114 deg; goals 0.194 dB and 1.06 deg (schematic, signoff run). The loop gain at 10 MHz is 8.6 at tt but 6.8 at slow and 6.4 at cold, under the budget's 7 (signoff/pending, tia_gbw_budget) |
| R4 | Ron, gate load and power could not all hold at cold | row power (rx, tt); s11 and conv_gain at cold; the switched-capacitance tally in cells/lo_gen.sp | met: power 14.3 mW at tt; s11 -13.2 dB and conv_gain 20.5 dB at cold (schematic, signoff run); the tally stands in cells/lo_gen.sp |
| R5 | TIA stability shown only in receive loading | rows tia_pm_dm and tia_pm_cm: tia_loop prints both margins in receive, LO-off and tst loading, every value judged | met: DM >= 75.6 deg and CM >= 74.2 deg over the three loadings and four corners (schematic, signoff run) |
| R6 | rx window could fall inside start-up; rx cost | rx starts from the operating point and runs 0.3 us; measure/rx.py refuses an unsettled window (tests/test_rx.py::test_unsettled_amplitude_fails, test_dc_drift_fails); the typical rx run's time in the README | met: the measure tests pass; every rx run of the signoff run gave a settled window; rx timed in the README |
| R7 | start-up figure went negative on the 100 us ramp | measure/startup.py takes max(0, ...) from VDD settled within 1 %; tests/test_startup.py (early, late, overshoot); row bias_startup at both ramps | met: the tests pass; bias_startup 0.20 us worst (slow, 0.1 us ramp), 0 us on the 100 us ramp (schematic, signoff run) |
| R8 | first self-test reading came while the buffer woke | project row buf_wake at slow and cold; the sequencer's wait is not built yet (seq_tb pending) | buffer part met: buf_wake within 0.006 mV at slow and cold (schematic, signoff run); the sequencer's wait is not built (signoff/pending, seq_tb) |
| R9 | buffer error budget summed to exactly 5 mV | row buffer_error at every corner and input; aol_low_db and aol_high_db printed by buf_loop | met: buffer error 1.18 mV worst with three sigma (slow, vin 0.1 V); open-loop gain >= 95 dB at both ends (buf_loop, schematic, signoff run) |

## Second review (cases found by reading the plan and the specification; nothing was simulated by it)

| # | case | test or run that shows it | status |
|---|---|---|---|
| C1 | a TIA has a second stable state with its outputs at VDD (R_F lifts the OTA inputs, the PMOS pair turns off), which no bench could find | tia_recover bench: supplies up, both TIAs' inputs and outputs start at VDD; project row tia_recover (<= 2 us, every corner). The startup bench now ramps bias and tia_core together and judges each TIA's output common mode (cm_i, cm_q) | fixed: tia_recover 0.16 us worst (slow; schematic, signoff run) and cm_i, cm_q within their bands in every startup run; a common-mode detector on the sensed output common mode drives two PMOS injectors into the first-stage outputs; with the detector's gate grounded the outputs stayed at VDD for the whole 2 us of tia_recover at tt |
| C2 | skew between CLKP and CLKN becomes I/Q phase error directly (0.36 deg a ps), with no budget or bench | lo_skew bench: lo_gen with its mixer load, CLKN moved +2 and -2 ps; project row lo_skew_sensitivity (<= 0.052 deg a ps, every corner: 5 ps of skew then costs at most the 0.26 deg that the phase budget leaves) | fixed: 0.038 to 0.042 deg a ps over the corners (schematic, signoff run), against 0.36 before; the CLKP and CLKN chains are cross-coupled at half strength at both stages |
| C3 | a bias that never starts could score 0 us in the start-up row, its bands being centred on its own dead final values | measure/startup.py centres each band on the healthy operating value, holds that value to an absolute window, and gives no figure when a quantity ends outside its band; tests/test_startup.py::test_dead_bias_fails and ::test_dead_operating_point_fails_on_its_window | fixed |
