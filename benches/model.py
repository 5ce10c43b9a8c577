"""Model bench: the receiver model's parameters from block runs at the corner, its conversion gain, and the
gain of a short whole-receiver transient at the same corner."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blocks  # noqa: E402
import model  # noqa: E402
from records import db20, emit, read_wrdata  # noqa: E402

# -40 dBm available on 100 ohm, as the rx deck drives it; 100 ns of settling and two IF periods
TONE_V = 4.472e-3
STEP_NS = 0.5
TONE_NS = 300

# The rx deck's circuit and stimulus, stopped after its 40 ns of settling and half an IF period: the rx
# bench judges settling, this run only the gain, which a fit over half an IF period gives within
# 0.001 dB of a whole period's.
RX_TRAN = ".tran 1p 240n 40n 8p"
RX_SHORT = ".tran 1p 90n 40n 8p"


def if_response(path, i_path, parameters):
    """Transistor path and the model's path, |Z_T| in dB ohm and phase in degrees, 1 to 300 MHz."""
    freq = i_path["freq"]
    modelled = parameters["ZT_I_OHM"] / (1 + 1j * freq / parameters["IF_POLE_I_HZ"])
    with open(path, "w") as fh:
        fh.write("freq_hz zt_transistors_db zt_transistors_deg zt_model_db zt_model_deg\n")
        for f, zt, zm in zip(freq, i_path["zt"], modelled):
            fh.write(f"{f:.6e} {db20(abs(zt)):.4f} {math.degrees(np.angle(zt)):.3f} "
                     f"{db20(abs(zm)):.4f} {math.degrees(np.angle(zm)):.3f}\n")


def main():
    corner = blocks.Corner()

    # block runs
    paths, bias = blocks.path_run(corner)
    lo = blocks.lo_run(corner)
    offset = blocks.offset_run(corner)
    noise = blocks.noise_run(corner)
    parameters = model.parameters(paths["i"], paths["q"], lo, offset, noise, bias)

    # the model's gain, from its own run
    steps = int(round(TONE_NS / STEP_NS))
    t = (np.arange(steps) + 0.5) * STEP_NS * 1e-9
    envelope = TONE_V * np.exp(2j * np.pi * model.F_IF * t)
    drive = blocks.run_model(corner, "model", parameters, envelope, STEP_NS)
    gain = model.tone_gain(drive, TONE_V, STEP_NS * 1e-9)
    duty = lo["width_i_s"] * model.F_LO
    zin = model.input_impedance(paths["i"]["zbb"], paths["i"]["ron_ohm"], duty)
    if_response(os.path.join(corner.folder, "if_response.dat"), paths["i"], parameters)

    # the transistors' gain
    title, body = blocks.deck_parts("benches/rx.sp")
    corner.simulate("rx", title, blocks.replaced(body, RX_TRAN, RX_SHORT, "benches/rx.sp"))
    gain_rx = model.receiver_gain(read_wrdata(os.path.join(corner.folder, "rx", "rx.dat")))

    emit("gain_db", gain)
    emit("gain_rx_db", gain_rx)
    emit("gain_err_db", abs(gain - gain_rx))
    emit("ron_ohm", paths["i"]["ron_ohm"])
    emit("zt_ohm", parameters["ZT_I_OHM"])
    emit("if_pole_mhz", parameters["IF_POLE_I_HZ"] * 1e-6)
    emit("zbb_re_ohm", parameters["ZBB_RE_OHM"])
    emit("zbb_im_ohm", parameters["ZBB_IM_OHM"])
    emit("lo_width_i_ps", lo["width_i_s"] * 1e12)
    emit("lo_width_q_ps", lo["width_q_s"] * 1e12)
    emit("lo_skew_q_ps", lo["skew_q_s"] * 1e12)
    emit("zin_re_ohm", zin.real)
    emit("zin_im_ohm", zin.imag)
    emit("s11_model_db", model.s11_db(zin))
    emit("vos_mv", offset["vos_mv"])
    emit("vos_q_mv", offset["vos_q_mv"])
    emit("noise_gain_tst", offset["noise_gain"])
    emit("tau_tst_ns", parameters["TAU_TST_S"] * 1e9)
    emit("nf_db", noise["nf_db"])
    for name in ("vcm_v", "vref_n_v", "vref_p_v", "vbias_v"):
        emit(name, bias[name])


if __name__ == "__main__":
    blocks.guard(main)
