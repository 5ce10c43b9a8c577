# Review table

Each serious finding of the design reviews of the architecture, with the test or run in this project
that shows it, and its status now. "Met" means the named run printed a passing figure at the corners
named; every figure names the run that made it and says schematic, extracted or model.

## First review (the architecture's design review, findings R1 to R9)

| # | finding | test or run that shows it | status |
|---|---|---|---|
| R1 | switch map put the wanted tone at -10 MHz | tests/test_rx.py::test_sideband_sign_follows_quadrature (Q leading reads negative, Q lagging positive); row rx_sideband_tt on the rx bench | TBD |
| R2 | S11 and gain formulas took the OTA gain as real | rows s11 and conv_gain on the rx bench at every corner | TBD |
| R3 | path gain and phase followed OTA GBW mismatch | rows path_gain_sigma, path_phase_sigma (path_mc, 30 samples) and the goals iq_gain_imbalance_db, iq_phase_imbalance_deg; t10m printed by tia_loop | TBD |
| R4 | Ron, gate load and power could not all hold at cold | row power (rx, tt); s11 and conv_gain at cold; the switched-capacitance tally in cells/lo_gen.sp | TBD |
| R5 | TIA stability shown only in receive loading | rows tia_pm_dm and tia_pm_cm: tia_loop prints both margins in receive, LO-off and tst loading, every value judged | TBD |
| R6 | rx window could fall inside start-up; rx cost | rx starts from the operating point and runs 0.3 us; measure/rx.py refuses an unsettled window (tests/test_rx.py::test_unsettled_amplitude_fails, test_dc_drift_fails); the typical rx run's time in the README | TBD |
| R7 | start-up figure went negative on the 100 us ramp | measure/startup.py takes max(0, ...) from VDD settled within 1 %; tests/test_startup.py (early, late, overshoot); row bias_startup at both ramps | TBD |
| R8 | first self-test reading came while the buffer woke | project row buf_wake at slow and cold; the sequencer's wait is not built yet (seq_tb pending) | TBD |
| R9 | buffer error budget summed to exactly 5 mV | row buffer_error at every corner and input; aol_low_db and aol_high_db printed by buf_loop | TBD |
