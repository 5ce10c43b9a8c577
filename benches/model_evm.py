"""Model EVM bench: zero-IF 16-QAM through the receiver model carrying one mismatch sample's LO and path
imbalance, DC removed, no image correction."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blocks  # noqa: E402
import model  # noqa: E402
from records import emit  # noqa: E402

# 1024 symbols at 20 MBd, each held for 50 ns and read at its end, where the IF pole (about 50 MHz) has
# settled to e^-15. The signal is -40 dBm available on 100 ohm, averaged over the constellation.
SYMBOLS = 1024
SYMBOL_NS = 50
STEP_NS = 1.0
POWER_W = 1e-7
QAM_SEED = 16000


def main():
    corner = blocks.Corner()
    sample = int(os.environ.get("SIGNOFF_SEED") or 0)

    # this sample's lo and paths; offset, noise and bias keep the model's tt defaults
    paths, _ = blocks.path_run(corner)
    lo = blocks.lo_run(corner)
    parameters = model.parameters(paths["i"], paths["q"], lo)
    parameters["SEED"] = sample + 1

    # available envelope: mean |a|^2 / (2 R_S) is the signal power
    symbols = model.qam16(SYMBOLS, QAM_SEED + sample)
    scale = np.sqrt(2 * model.RS_OHM * POWER_W / np.mean(np.abs(symbols) ** 2))
    per_symbol = int(round(SYMBOL_NS / STEP_NS))
    envelope = np.repeat(scale * symbols, per_symbol)
    drive = blocks.run_model(corner, "model", parameters, envelope, STEP_NS)

    # the last output of each symbol that still follows it
    ends = np.arange(1, SYMBOLS + 1) * per_symbol - 1
    received = drive.get("outi")[ends] + 1j * drive.get("outq")[ends]
    emit("evm_pct", model.evm_pct(received, symbols))
    emit("lo_width_i_ps", lo["width_i_s"] * 1e12)
    emit("lo_width_q_ps", lo["width_q_s"] * 1e12)
    emit("lo_skew_q_ps", lo["skew_q_s"] * 1e12)
    emit("path_gain_q_db", 20 * np.log10(paths["q"]["gain_if_ohm"] / paths["i"]["gain_if_ohm"]))
    emit("path_phase_q_deg", paths["q"]["phase_deg"] - paths["i"]["phase_deg"])


if __name__ == "__main__":
    blocks.guard(main)
