"""Figures of the self-test run from the selftest deck's record (selftest.dat): the ATEST reading against the
selected node's own voltage at the end of each strobe cycle."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from records import MeasureError, emit, main_guard, read_wrdata, run_dir  # noqa: E402

INPUTS = ("outip", "outin", "outqp", "outqn", "vcm", "vref_n", "vref_p", "vbias")
SELECTS = tuple(f"sel{k}" for k in range(len(INPUTS)))
OVERLAP = 1e-9           # longest time two selects may both be high, as one hands over to the next, s


def parse(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--file", default=None, help="record to read (default: selftest.dat in the run folder)")
    return ap.parse_args(argv)


def crossings(time, values, level, rising):
    """Times at which `values` passes `level` upwards (rising) or downwards, linearly interpolated."""
    above = values >= level
    at = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    t0, t1, v0, v1 = time[at], time[at + 1], values[at], values[at + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, values, t):
    # Repeated time points (a breakpoint written twice) keep their last value.
    keep = np.append(np.diff(time) > 0, True)
    return float(np.interp(t, time[keep], values[keep]))


def pulses(time, values, level, name):
    """(rise, fall) of every pulse above `level`; a record that starts high or ends high is refused."""
    if values[0] >= level:
        raise MeasureError(f"{name} is already high at the start of the record")
    rises, falls = crossings(time, values, level, True), crossings(time, values, level, False)
    if len(rises) > len(falls):
        raise MeasureError(f"{name} is still high when the record ends at {time[-1] * 1e6:.4g} us: truncated")
    return list(zip(rises, falls))


def start_edge(edges, time, start, level):
    """Index of the clk10m edge that takes the run: the first with start high after one with start low."""
    high = [value_at(time, start, t) >= level for t in edges]
    for k in range(1, len(edges)):
        if high[k] and not high[k - 1]:
            return k
    raise MeasureError("start never rises between two clk10m edges, so no run was taken")


def high_selects(rec, time, t, level):
    return [k for k, name in enumerate(SELECTS) if value_at(time, rec.get(name), t) >= level]


def check_select(rec, time, t, k, level, what):
    high = high_selects(rec, time, t, level)
    if high == [k]:
        return
    if not high:
        raise MeasureError(f"no select is high at {what} ({t * 1e6:.4f} us); {SELECTS[k]} expected")
    if len(high) > 1:
        raise MeasureError(f"the selects are not one-hot at {what} ({t * 1e6:.4f} us): "
                           f"{', '.join(SELECTS[j] for j in high)} are high")
    raise MeasureError(f"{SELECTS[high[0]]} is high at {what} ({t * 1e6:.4f} us) where {SELECTS[k]} is expected: "
                       "the selects are not in the order in0..in7")


def check_one_hot(rec, time, level):
    """MeasureError where two or more selects are high together for longer than OVERLAP."""
    high = np.array([rec.get(name) >= level for name in SELECTS])
    many = np.flatnonzero(high.sum(axis=0) > 1)
    if not len(many):
        return
    for run in np.split(many, np.flatnonzero(np.diff(many) > 1) + 1):
        first, last = run[0], min(run[-1] + 1, len(time) - 1)
        if time[last] - time[max(first - 1, 0)] > OVERLAP:
            names = [SELECTS[j] for j in np.flatnonzero(high[:, first])]
            raise MeasureError(f"the selects are not one-hot from {time[first] * 1e6:.4f} us for "
                               f"{(time[last] - time[first]) * 1e9:.3g} ns: {', '.join(names)} are high")


def measure(rec):
    """For strobe k, the sampling instant is the clk10m rising edge that ends the strobe cycle (through VDD/2),
    the last instant before sel moves on; sel_k alone must be high there and in the middle of the strobe, and
    no two selects may be high together for longer than OVERLAP anywhere. The error is ATEST minus input k's
    node at that instant. err_mv is the worst of the eight, with its sign."""
    time = rec.scale
    level = 0.5 * float(np.median(rec.get("vdd")))
    edges = crossings(time, rec.get("clk10m"), level, True)
    if len(edges) < 2:
        raise MeasureError(f"clk10m has {len(edges)} rising edges on record")
    first = start_edge(edges, time, rec.get("start"), level)
    check_one_hot(rec, time, level)

    strobes = pulses(time, rec.get("strobe"), level, "strobe")
    if len(strobes) != len(INPUTS):
        raise MeasureError(f"{len(strobes)} strobes on record (the record ends at {time[-1] * 1e6:.4g} us), "
                           f"{len(INPUTS)} expected")

    steps = []
    for k, (rise, fall) in enumerate(strobes):
        inside = np.flatnonzero((edges > rise) & (edges <= fall))
        if len(inside) != 1:
            raise MeasureError(f"strobe {k + 1} ({rise * 1e6:.4f} to {fall * 1e6:.4f} us) ends at no single "
                               "clk10m edge")
        edge = int(inside[0])
        sample = edges[edge]
        check_select(rec, time, 0.5 * (rise + fall), k, level, f"the middle of strobe {k + 1}")
        check_select(rec, time, sample, k, level, f"the end of strobe {k + 1}")
        reading = value_at(time, rec.get("atest"), sample)
        node = value_at(time, rec.get(INPUTS[k]), sample)
        steps.append((INPUTS[k], edge - first, reading, 1e3 * (reading - node)))

    dones = crossings(time, rec.get("done"), level, True)
    dones = dones[dones > strobes[-1][1]]
    if not len(dones):
        raise MeasureError(f"done never rises after the last strobe (the record ends at {time[-1] * 1e6:.4g} us)")
    done_edge = int(np.flatnonzero(edges <= dones[0])[-1])

    worst = max(steps, key=lambda step: abs(step[3]))[3]
    return steps, done_edge - first, worst


def main(argv=None):
    args = parse(argv)
    path = args.file or os.path.join(run_dir(), "selftest.dat")
    steps, done_cycle, worst = measure(read_wrdata(path))
    for name, cycle, reading, error in steps:
        emit(f"cycle_{name}", cycle)
        emit(f"read_{name}_v", reading)
        emit(f"err_{name}_mv", error)
    emit("done_cycle", done_cycle)
    emit("strobes", len(steps))
    emit("err_mv", worst)


if __name__ == "__main__":
    main_guard(main)
