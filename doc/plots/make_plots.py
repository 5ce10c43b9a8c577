"""Draws the PNG plots of this folder from the rx and lo_mc records of a sign-off run (default
build/signoff/humiq); they are generated files. matplotlib is in requirements-plot.txt."""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "measure"))
from records import MeasureError, read_wrdata  # noqa: E402


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/humiq"
    rx = os.path.join(run, "spec", "rx", "tt", "rx.dat")
    lo = os.path.join(run, "spec", "lo_mc", "tt", "lo.dat")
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
    except MeasureError as err:
        sys.exit(f"make_plots: {err}")


if __name__ == "__main__":
    main()
