# Receiver model

rx_model (model/rx.sv) is a real-number SystemVerilog model of the receiver for Icarus
(`iverilog -g2012`). It takes the complex envelope of the RF signal about the LO, in available volts, and
gives the four TIA outputs about VCM with conversion gain, IF pole, I/Q imbalance, offset and seeded
noise. Its parameters are figures of block simulations at one corner, taken by the model bench; their
defaults are the tt figures of that bench (tia_core extracted, the other blocks schematic), so the
module runs alone.

## Ports

| port | direction | type | meaning |
|---|---|---|---|
| rf_i, rf_q | input | real | complex envelope of the RF signal about the LO, available V (I + jQ carries +10 MHz for a tone at 1.010 GHz) |
| lo_en, tst | input | logic | LO enable and the TIA input short, as on the chip |
| outip, outin, outqp, outqn | output | real | TIA outputs, V |
| vcm, vref_n, vref_p, vbias | output | real | bias nodes, V, the operating point of the same corner |

| lo_en | tst | outputs |
|---|---|---|
| 1 | 0 | receive: the downconverted signal with gain, IF pole, imbalance and noise, plus the offset at the receive noise gain |
| 0 | 1 | self-test: VCM plus the offset times the self-test noise gain, reached with the time constant TAU_TST_S |
| 1 | 1 | the signal is shorted; the offset at the self-test noise gain |
| 0 | 0 | no signal; the offset at unity noise gain |

The model updates every STEP_NS (0.5 ns by default). An unknown lo_en or tst counts as not receiving.

## Equations

Each path sees the RF through a pair of opposite LO pulses of duty D (the width through 0.7 V, the
switch-on level) whose fundamental is c1 = 2 sin(pi D) / pi. The baseband current of the I path is

    i_I = 2 c1 Re{a e^(j theta_I)} / |R + 2 D Z_BB|,   R = R_S + 2 R_on,

with a the available envelope, R_S the 100 ohm source and Z_BB the differential impedance of the
baseband node at the IF. The term 2 D Z_BB follows from the charge that each path takes from the source
during its pulses; at D = 1/4 the expression equals the usual one in which the harmonic re-radiation loss
("N-path Receivers and Filters: From RF to mmWave", section 1.2) is a shunt of 0.81/0.19 R across
(4/pi^2) Z_BB. The Q path takes Im{a e^(j theta_Q)} with its own duty, and theta_Q is the LO phase of the
Q centres' delay against quadrature. Each path's output is i Z_T through one pole, Z_T / (1 + j f / f_p),
so the conversion gain at the IF is

    G = 2 c1 |Z_T(f_IF)| / |R + 2 D Z_BB|.

Noise is added to the envelope, each component with the one-sided density 2 F k T0 R_S, F the DSB noise
factor of the noise bench. The offset reaches the outputs at the noise gain of the mode: the self-test
gain measured by tia_offset, or in receive 1 + Z_T / (2 R_B + R / (2 D)), with 2 R_B taken from the
self-test gain.

## Parameters

| parameter | meaning | block run |
|---|---|---|
| ZT_I_OHM, ZT_Q_OHM | transimpedance below the IF pole, scaled so that the one-pole path has the path's gain at the IF | path_response .ac |
| IF_POLE_I_HZ, IF_POLE_Q_HZ | IF pole: the -3 dB frequency of the I path; the Q pole gives the Q path's phase against I at the IF | path_response .ac |
| ZBB_RE_OHM, ZBB_IM_OHM | baseband node impedance at the IF | path_response .ac |
| RON_OHM | one switch with its gate at VDD | path_response .ac |
| WIDTH_I_S, WIDTH_Q_S, SKEW_Q_S | LO widths through 0.7 V and the Q centres' delay | lo_gen with the mixer load, two LO periods |
| VOS_I_V, VOS_Q_V, NOISE_GAIN_TST | input-referred offsets and the self-test noise gain | tia_offset deck |
| TAU_TST_S | 1 / (2 pi f), f the -3 dB frequency of the self-test noise gain | tia_offset deck with an .ac |
| NF_DB | DSB noise figure estimate | noise deck |
| VCM_V, VREF_N_V, VREF_P_V, VBIAS_V | bias nodes | path_response operating point |

## Benches

The model bench (benches/model.py) runs the blocks at the corner: path_response for both paths, lo_mc's
circuit for two LO periods, the tia_offset deck with its self-test response, and the noise deck. It then
drives the model in Icarus (model/rx_drive.sv) with a -40 dBm tone at +10 MHz and takes gain_db over two
IF periods. The receiver's gain, gain_rx_db, comes from the rx deck with its stop time cut to 90 ns (the rx
deck's 40 ns of settling, which rx itself judges, and half an IF period). I and the source EMF are each
fitted over the last 50 ns with a constant and a tone, which needs no whole number of periods; on one
record at tt the fit over 50 ns gave the gain over a whole IF period within 0.0002 dB. gain_err_db is
their difference.
if_response.dat in the run folder holds the I path's transimpedance and the model's, 1 to 300 MHz.

The model_evm bench takes each mismatch sample's LO widths and centres (lo_mc's circuit and device order)
and both paths' gains and phases, and sends 1024 16-QAM symbols at 20 MBd, -40 dBm available, through
the model. Each symbol is held for 50 ns and read at its end. The mean is removed, one complex gain is
fitted, and no image term is fitted.

## Results

Model bench runs of `signoff sim signoff/humiq.toml model --corner C -j 1`, tia_core extracted and the
other blocks schematic; CPU time by /usr/bin/time, on an 8-core machine shared with other simulations.

| corner | gain_db (model) | gain_rx_db (transistors) | gain_err_db | s11_model_db | CPU-minutes |
|---|---|---|---|---|---|
| tt | 22.506 | 22.332 | 0.174 | -19.75 | 6.7 |
| slow | 21.835 | 21.551 | 0.284 | -19.75 | 6.1 |
| cold | 22.097 | 21.867 | 0.229 | -23.85 | 6.0 |
| fast | 22.408 | 22.244 | 0.164 | -13.25 | 5.9 |

Every corner meets the 0.5 dB of model_gain_agreement. The sign-off run named in the README gave the
same gain figures at all four corners and 0.93 % for evm_16qam. The model reads high at every corner, most at
slow. One term that it leaves out is the switch resistance on the LO edges: it takes the static
resistance over the whole width through 0.7 V.

model_evm, 30 samples at tt (`signoff sim signoff/humiq.toml model_evm --corner tt --samples 30 -j 2`):
evm_pct 0.60 to 0.88 %, sigma 0.082 %, and 0.93 % at three sigma against the 3 % stretch row; 14.6 CPU-seconds
a sample.
