"""Draws the PNG plots of this folder from the rx, lo_mc and model records of a sign-off run (default
build/signoff/humiq); they are generated files. matplotlib is in requirements-plot.txt."""

import os
import sys

import matplotlib
import numpy as np
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "measure"))
from records import MeasureError, read_wrdata  # noqa: E402


def if_response(path):
    """The I path's transimpedance from the transistors' .ac against the model's one-pole response."""
    with open(path) as handle:
        header = handle.readline().split()
    columns = ("freq_hz", "zt_transistors_db", "zt_transistors_deg", "zt_model_db", "zt_model_deg")
    if tuple(header) != columns:
        raise MeasureError(f"{path}: columns {header}, expected {list(columns)}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(columns) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: {data.shape[0]} rows, or a value that is not a number")
    freq = data[:, 0] / 1e6
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    top.semilogx(freq, data[:, 1], label="transistors (.ac of the I path)")
    top.semilogx(freq, data[:, 3], "--", label="model")
    top.set_ylabel("dB ohm")
    top.set_title("IF response, tt, tia_core extracted: path transimpedance", fontsize=9)
    top.legend(fontsize=8, loc="lower left")
    for column, style in ((2, "-"), (4, "--")):
        bottom.semilogx(freq, np.degrees(np.unwrap(np.radians(data[:, column]))), style)
    bottom.set_ylabel("deg")
    bottom.set_xlabel("IF (MHz)")
    for ax in (top, bottom):
        ax.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(os.path.join(HERE, "if_response_tt.png"))


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/humiq"
    rx = os.path.join(run, "spec", "rx", "tt", "rx.dat")
    lo = os.path.join(run, "spec", "lo_mc", "tt", "lo.dat")
    response = os.path.join(run, "spec", "model", "tt", "if_response.dat")
    try:
        rec = read_wrdata(rx)
        t = rec.scale
        keep = t >= t[-1] - 200e-9
        fig, ax = plt.subplots(figsize=(6, 3), dpi=100)
        ax.plot(t[keep] * 1e9, rec.get("outi")[keep] * 1e3, label="I = OUTIP - OUTIN")
        ax.plot(t[keep] * 1e9, rec.get("outq")[keep] * 1e3, label="Q = OUTQP - OUTQN")
        ax.set_xlabel("time (ns)")
        ax.set_ylabel("mV")
        ax.set_title("rx bench, tt, tia_core extracted: 1.010 GHz at -40 dBm in, 10 MHz out", fontsize=9)
        ax.legend(fontsize=8, loc="upper right")
        ax.grid(alpha=0.3)
        fig.tight_layout()
        fig.savefig(os.path.join(HERE, "rx_iq_tt.png"))
        rec = read_wrdata(lo)
        t = rec.scale
        keep = t <= t[0] + 2e-9
        fig, ax = plt.subplots(figsize=(6, 2.6), dpi=100)
        for name in ("lo0", "lo90", "lo180", "lo270"):
            ax.plot((t[keep] - t[0]) * 1e9, rec.get(name, f"v({name})")[keep], label=name)
        ax.set_xlabel("time from the start of the saved record (ns)")
        ax.set_ylabel("V at the switch gates")
        ax.set_ylim(-0.1, 1.65)
        ax.set_title("lo_mc bench, tt, schematic: retimed 25 % LO phases", fontsize=9)
        ax.legend(fontsize=7, loc="upper right", ncol=4)
        ax.grid(alpha=0.3)
        fig.tight_layout()
        fig.savefig(os.path.join(HERE, "lo_pulses_tt.png"))

        if_response(response)
    except (MeasureError, OSError, ValueError) as err:
        sys.exit(f"make_plots: {err}")


if __name__ == "__main__":
    main()
