`timescale 1ns/1ps

module rx_model #(
  // Defaults: the tt parameters that the model bench took from its block runs (signoff sim, model,
  // tt; tia_core extracted, the other blocks schematic).

  // switch-and-TIA path, differential (path_response .ac)
  parameter real ZT_I_OHM       = 3002.3,    // transimpedance below the IF pole, I path
  parameter real ZT_Q_OHM       = 3002.3,
  parameter real IF_POLE_I_HZ   = 49.56e6,
  parameter real IF_POLE_Q_HZ   = 49.56e6,
  parameter real ZBB_RE_OHM     = 145.16,    // baseband node impedance at the IF
  parameter real ZBB_IM_OHM     = 6.47,
  parameter real RON_OHM        = 11.09,     // one switch, gate at VDD

  // lo pulses through 0.7 V (lo_mc's circuit, two LO periods)
  parameter real WIDTH_I_S      = 240.29e-12,
  parameter real WIDTH_Q_S      = 240.24e-12,
  parameter real SKEW_Q_S       = -0.03e-12, // Q centre late against quadrature

  // offset and self-test (tia_offset deck and its self-test .ac)
  parameter real VOS_I_V        = 0.0,
  parameter real VOS_Q_V        = 0.0,
  parameter real NOISE_GAIN_TST = 16.19,
  parameter real TAU_TST_S      = 4.18e-9,

  // noise (noise deck, DSB estimate)
  parameter real NF_DB          = 7.69,

  // bias nodes (operating point of the path run)
  parameter real VCM_V          = 0.2951,
  parameter real VREF_N_V       = 0.2569,
  parameter real VREF_P_V       = 0.6160,
  parameter real VBIAS_V        = 0.6399,

  parameter real F_LO_HZ        = 1.0e9,
  parameter real RS_OHM         = 100.0,     // differential source
  parameter real STEP_NS        = 0.5,
  parameter integer SEED        = 1
) (
  input  real  rf_i, rf_q,              // complex envelope of the RF tone about the LO, available V
  input  logic lo_en, tst,
  output real  outip, outin, outqp, outqn,
  output real  vcm, vref_n, vref_p, vbias
);

  localparam real PI = 3.14159265358979;
  localparam real K_BOLTZMANN = 1.380649e-23;
  localparam real T0_K = 290.0;
  localparam real DT = STEP_NS * 1.0e-9;

  // lo conversion: fundamental of a +-1 pulse pair of duty D is 2 sin(pi D) / pi
  localparam real DUTY_I = WIDTH_I_S * F_LO_HZ;
  localparam real DUTY_Q = WIDTH_Q_S * F_LO_HZ;
  localparam real C1_I = 2.0 * $sin(PI * DUTY_I) / PI;
  localparam real C1_Q = 2.0 * $sin(PI * DUTY_Q) / PI;
  localparam real THETA_Q = 2.0 * PI * F_LO_HZ * SKEW_Q_S;

  // source, switches and baseband node: i = c1 e / |R + 2 D Z_BB|, R = R_S + 2 R_on, e the EMF (twice
  // the available envelope).
  // At D = 1/4 this holds the harmonic re-radiation loss ("N-path Receivers and Filters: From RF to
  // mmWave", section 1.2) as a shunt of 0.81/0.19 R across (4/pi^2) Z_BB.
  localparam real R_LOOP = RS_OHM + 2.0 * RON_OHM;
  localparam real DEN_I = $sqrt((R_LOOP + 2.0 * DUTY_I * ZBB_RE_OHM) ** 2 + (2.0 * DUTY_I * ZBB_IM_OHM) ** 2);
  localparam real DEN_Q = $sqrt((R_LOOP + 2.0 * DUTY_Q * ZBB_RE_OHM) ** 2 + (2.0 * DUTY_Q * ZBB_IM_OHM) ** 2);

  // if pole, step-invariant
  localparam real ALPHA_I = 1.0 - $exp(-2.0 * PI * IF_POLE_I_HZ * DT);
  localparam real ALPHA_Q = 1.0 - $exp(-2.0 * PI * IF_POLE_Q_HZ * DT);
  localparam real ALPHA_TST = 1.0 - $exp(-DT / TAU_TST_S);

  // offset noise gains: R_F over R_B from the self-test gain, the source through the switches at DC
  localparam real RB2_I = ZT_I_OHM / (NOISE_GAIN_TST - 1.0);
  localparam real RB2_Q = ZT_Q_OHM / (NOISE_GAIN_TST - 1.0);
  localparam real NOISE_GAIN_RX_I = 1.0 + ZT_I_OHM / (RB2_I + R_LOOP / (2.0 * DUTY_I));
  localparam real NOISE_GAIN_RX_Q = 1.0 + ZT_Q_OHM / (RB2_Q + R_LOOP / (2.0 * DUTY_Q));

  // input noise on each envelope component: one-sided 2 F k T0 R_S from both sidebands
  localparam real F_NOISE = 10.0 ** (NF_DB / 10.0);
  localparam real SIGMA_IN = $sqrt(2.0 * F_NOISE * K_BOLTZMANN * T0_K * RS_OHM / (2.0 * DT));

  integer seed = SEED;
  real noise_i, noise_q, env_i, env_q;
  real drive_i, drive_q, sig_i, sig_q;
  real gain_i, gain_q, off_i, off_q;
  logic receive;

  function automatic real gauss();
    gauss = $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  assign vcm = VCM_V;
  assign vref_n = VREF_N_V;
  assign vref_p = VREF_P_V;
  assign vbias = VBIAS_V;

  initial begin
    sig_i = 0.0;
    sig_q = 0.0;
    off_i = VOS_I_V * NOISE_GAIN_RX_I;
    off_q = VOS_Q_V * NOISE_GAIN_RX_Q;
    forever begin
      receive = (lo_en === 1'b1) && (tst === 1'b0);

      // downconversion of the available envelope
      noise_i = SIGMA_IN * gauss();
      noise_q = SIGMA_IN * gauss();
      env_i = rf_i + noise_i;
      env_q = rf_q + noise_q;
      drive_i = receive ? 2.0 * C1_I * env_i / DEN_I : 0.0;
      drive_q = receive ? 2.0 * C1_Q * (env_q * $cos(THETA_Q) + env_i * $sin(THETA_Q)) / DEN_Q : 0.0;

      // path: transimpedance and if pole
      sig_i = sig_i + ALPHA_I * (ZT_I_OHM * drive_i - sig_i);
      sig_q = sig_q + ALPHA_Q * (ZT_Q_OHM * drive_q - sig_q);

      // offset at the noise gain of the mode
      if (tst === 1'b1) begin
        gain_i = NOISE_GAIN_TST;
        gain_q = NOISE_GAIN_TST;
      end else if (lo_en === 1'b1) begin
        gain_i = NOISE_GAIN_RX_I;
        gain_q = NOISE_GAIN_RX_Q;
      end else begin
        gain_i = 1.0;
        gain_q = 1.0;
      end
      off_i = off_i + ALPHA_TST * (VOS_I_V * gain_i - off_i);
      off_q = off_q + ALPHA_TST * (VOS_Q_V * gain_q - off_q);

      outip = VCM_V + 0.5 * (sig_i + off_i);
      outin = VCM_V - 0.5 * (sig_i + off_i);
      outqp = VCM_V + 0.5 * (sig_q + off_q);
      outqn = VCM_V - 0.5 * (sig_q + off_q);
      #(STEP_NS);
    end
  end

endmodule
