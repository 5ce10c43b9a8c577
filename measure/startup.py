"""Start-up time of the bias and the TIAs from a supply ramp (startup.dat, startup_ref.dat)."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from records import MeasureError, emit, main_guard, read_wrdata, run_dir  # noqa: E402

BAND = 0.05        # each quantity's band about its healthy value, relative
VDD_BAND = 0.01    # VDD has settled within 1 % of its final value


def parse(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--file", default=None, help="record (default: startup.dat in the run folder)")
    ap.add_argument("--ref", default=None, help="healthy values (default: startup_ref.dat in the run folder)")
    ap.add_argument("--window", action="append", default=[], metavar="NAME=LOW:HIGH",
                    help="absolute window of a quantity's healthy value, in its unit (A or V)")
    return ap.parse_args(argv)


def windows_of(texts):
    out = {}
    for text in texts:
        try:
            name, span = text.split("=", 1)
            low, high = (float(x) for x in span.split(":"))
        except ValueError:
            raise MeasureError(f"--window {text!r} is not NAME=LOW:HIGH") from None
        if not low < high:
            raise MeasureError(f"--window {text!r}: LOW must be below HIGH")
        out[name] = (low, high)
    return out


def last_entry(t, x, low, high):
    """The time x last entered [low, high] (t[0] if always inside); MeasureError if it ends outside."""
    inside = (x >= low) & (x <= high)
    if not inside[-1]:
        raise MeasureError(f"ends at {x[-1]:.4g}, outside its band {low:.4g} to {high:.4g}")
    outside = np.nonzero(~inside)[0]
    if len(outside) == 0:
        return t[0]
    k = outside[-1]
    edge = high if x[k] > high else low
    frac = (edge - x[k]) / (x[k + 1] - x[k]) if x[k + 1] != x[k] else 1.0
    return t[k] + frac * (t[k + 1] - t[k])


def measure(rec, ref, windows):
    """t_start_us = max(0, last entry of every quantity into its band minus the time VDD settles within
    1 % of its final value), over the whole record; a band is +-5 % about the healthy value of
    startup_ref.dat. Every quantity needs an absolute window that its healthy value lies in, so that a bias
    that never starts, and so settles on a dead value, gives no figure; so does one that ends outside its
    band.
    """
    t = rec.scale
    vdd = rec.get("vdd")
    final = vdd[-1]
    if final <= 0:
        raise MeasureError(f"VDD ends at {final:.4g} V: no supply")
    t_vdd = last_entry(t, vdd, final * (1 - VDD_BAND), final * (1 + VDD_BAND))
    names = [n for n in rec.vectors if n != "vdd"]
    if not names:
        raise MeasureError(f"{rec.path}: no quantity to watch besides vdd")
    for n in names:
        if n not in windows:
            raise MeasureError(f"{n} has no absolute window (--window {n}=LOW:HIGH)")
        if n not in ref.vectors:
            raise MeasureError(f"{ref.path}: no healthy value of {n}")
    worst = t[0]
    for n in names:
        healthy = float(np.real(ref.vectors[n][0]))
        low, high = windows[n]
        if not low <= healthy <= high:
            raise MeasureError(f"the healthy value of {n}, {healthy:.4g}, lies outside its window "
                               f"{low:.4g} to {high:.4g}: the operating point is dead or wrong")
        half = BAND * abs(healthy)
        try:
            worst = max(worst, last_entry(t, np.real(rec.vectors[n]), healthy - half, healthy + half))
        except MeasureError as err:
            raise MeasureError(f"{n} {err}") from None
    return max(0.0, worst - t_vdd) * 1e6


def main(argv=None):
    args = parse(argv)
    windows = windows_of(args.window)
    rec = read_wrdata(args.file or os.path.join(run_dir(), "startup.dat"))
    ref = read_wrdata(args.ref or os.path.join(run_dir(), "startup_ref.dat"), min_rows=1)
    emit("t_start_us", measure(rec, ref, windows))


if __name__ == "__main__":
    main_guard(main)
