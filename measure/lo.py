"""LO pulse figures from lo_gen's record at the switch gates (lo.dat)."""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from records import MeasureError, db20, emit, main_guard, read_wrdata, run_dir, wrap_deg  # noqa: E402

PHASES = ("lo0", "lo90", "lo180", "lo270")


def parse(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--file", default=None, help="record to read (default: lo.dat in the run folder)")
    ap.add_argument("--vdd", type=float, default=None, help="supply, V (default: $SIGNOFF_VDD)")
    ap.add_argument("--f-lo", type=float, default=1.0e9, help="LO frequency, Hz")
    ap.add_argument("--periods", type=int, default=2, help="whole LO periods measured at the end")
    ap.add_argument("--gap-level", type=float, default=0.7,
                    help="gate voltage at which a switch starts to conduct (VCM + Vth), V")
    return ap.parse_args(argv)


def crossings(t, v, level, rising):
    """Times where v crosses `level` upwards (rising) or downwards, linearly interpolated."""
    above = v > level
    idx = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def pulses(t, v, level, t0, period, count, name):
    """(centre, width) of the one pulse that starts in each of `count` periods from t0."""
    ups = crossings(t, v, level, True)
    downs = crossings(t, v, level, False)
    out = []
    for k in range(count):
        a, b = t0 + k * period, t0 + (k + 1) * period
        starts = ups[(ups >= a) & (ups < b)]
        if len(starts) != 1:
            raise MeasureError(f"{name} rises through {level:.3g} V {len(starts)} times in LO period {k + 1} "
                               f"of {count} ({a * 1e9:.3f} to {b * 1e9:.3f} ns); one pulse a period is needed")
        ends = downs[downs > starts[0]]
        if len(ends) == 0:
            raise MeasureError(f"{name}: the pulse starting at {starts[0] * 1e9:.4f} ns never falls (truncated)")
        out.append((0.5 * (starts[0] + ends[0]), ends[0] - starts[0]))
    return out


def edge_time(t, v, lo, hi):
    """The slowest 10-90 % rise or fall of v."""
    worst = 0.0
    for rising in (True, False):
        first = crossings(t, v, lo if rising else hi, rising)
        second = crossings(t, v, hi if rising else lo, rising)
        for c in first:
            later = second[second > c]
            if len(later):
                worst = max(worst, later[0] - c)
    return worst


def circular_mean(angles):
    return float(np.angle(np.mean(np.exp(1j * np.asarray(angles)))))


def timing(rec, level, f_lo, periods):
    """Pulse timing through `level` over the last `periods` whole LO periods, each phase giving exactly one
    pulse a period: the anchor of the first window (s), the mean I and Q widths (s, lo0 with lo180 and
    lo90 with lo270), and the Q centre less the I centre less a quarter period (rad, lo180 and lo270
    taken half a period back, positive when Q comes late)."""
    period = 1.0 / f_lo
    t = rec.scale
    waves = {p: rec.get(p, f"v({p})") for p in PHASES}
    # The measured periods start a little before an lo0 pulse: windows of one period that begin an eighth
    # of a period before each phase's nominal rise (phase k rises k/4 period after lo0), so that no pulse
    # is split by a window edge. The anchor is the latest lo0 rise that leaves room for `periods` windows
    # of every phase: the last lo270 pulse ends about `periods` periods after that rise.
    lo0_ups = crossings(t, waves["lo0"], level, True)
    room = [r for r in lo0_ups if r - period / 8 >= t[0] and r + (periods + 1 / 16) * period <= t[-1]]
    if not room:
        raise MeasureError(f"the record ({(t[-1] - t[0]) / period:.2f} LO periods) does not hold {periods} whole "
                           f"LO periods of all four phases through {level:.3g} V after an lo0 pulse")
    anchor = room[-1] - period / 8
    angles, widths = {}, {}
    for k, p in enumerate(PHASES):
        found = pulses(t, waves[p], level, anchor + k * period / 4, period, periods, p)
        angles[p] = [2 * math.pi * (c - anchor) / period for c, _ in found]
        widths[p] = float(np.mean([w for _, w in found]))
    theta_i = circular_mean(angles["lo0"] + [a - math.pi for a in angles["lo180"]])
    theta_q = circular_mean(angles["lo90"] + [a - math.pi for a in angles["lo270"]])
    skew = (theta_q - theta_i - math.pi / 2 + math.pi) % (2 * math.pi) - math.pi
    return anchor, 0.5 * (widths["lo0"] + widths["lo180"]), 0.5 * (widths["lo90"] + widths["lo270"]), skew


def measure(rec, vdd, f_lo, periods, gap_level):
    """Figures over the last `periods` whole LO periods, each phase giving exactly one pulse a period,
    timed where it crosses VDD/2.

    gain_err_db is 20 log10(sin(pi D_I) / sin(pi D_Q)), D_I the mean duty of lo0 and lo180 and D_Q that
    of lo90 and lo270. phase_err_deg is the Q centre less the I centre less 90 deg (lo180 and lo270 taken
    half a period back), positive when Q comes late. gap_ps is the least time between one pulse falling
    through `gap_level` and the next pulse of any phase rising through it, negative for an overlap.
    edge_ps is the slowest 10-90 % edge of any phase.
    """
    period = 1.0 / f_lo
    t = rec.scale
    waves = {p: rec.get(p, f"v({p})") for p in PHASES}
    anchor, width_i, width_q, skew = timing(rec, vdd / 2, f_lo, periods)
    phase_err = wrap_deg(math.degrees(skew))
    d_i = width_i / period
    d_q = width_q / period
    gain_err = db20(math.sin(math.pi * d_i) / math.sin(math.pi * d_q))
    # Gaps between pulses that follow each other in time, whatever their names: any two switches on at
    # once short the RF pins to two baseband nodes.
    spans = []
    for p in PHASES:
        ups = crossings(t, waves[p], gap_level, True)
        downs = crossings(t, waves[p], gap_level, False)
        for u in ups[ups >= anchor]:
            later = downs[downs > u]
            if len(later):
                spans.append((u, later[0]))
    spans.sort()
    gaps = [b[0] - a[1] for a, b in zip(spans, spans[1:])]
    if not gaps:
        raise MeasureError(f"no pulses through {gap_level} V were found")
    after = t >= anchor
    edges = [edge_time(t[after], waves[p][after], 0.1 * vdd, 0.9 * vdd) for p in PHASES]
    return {
        "gain_err_db": gain_err,
        "phase_err_deg": phase_err,
        "width_i_ps": d_i * period * 1e12,
        "width_q_ps": d_q * period * 1e12,
        "gap_ps": min(gaps) * 1e12,
        "edge_ps": max(edges) * 1e12,
    }


def supply(vdd):
    """The supply given on the command line, else signoff's $SIGNOFF_VDD."""
    if vdd is not None:
        return vdd
    if "SIGNOFF_VDD" not in os.environ:
        raise MeasureError("no supply given: pass --vdd or set SIGNOFF_VDD")
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD={os.environ['SIGNOFF_VDD']!r} is not a supply voltage") from None


def main(argv=None):
    args = parse(argv)
    vdd = supply(args.vdd)
    path = args.file or os.path.join(run_dir(), "lo.dat")
    figures = measure(read_wrdata(path), vdd, args.f_lo, args.periods, args.gap_level)
    for name, value in figures.items():
        emit(name, value)


if __name__ == "__main__":
    main_guard(main)
