"""Reading what the benches write, and the arithmetic every measurement shares."""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    """A record that cannot give a figure: missing, truncated, garbled, or failing a physical check."""


class Record:
    """The columns of one wrdata file, by name. Real vectors are float arrays, complex ones complex."""

    def __init__(self, path, scale_name, scale, vectors):
        self.path = path
        self.scale_name = scale_name
        self.scale = scale
        self.vectors = vectors

    def __contains__(self, name):
        return name in self.vectors

    def get(self, *names):
        """The first of `names` present in the record; MeasureError when none is."""
        for name in names:
            if name in self.vectors:
                return self.vectors[name]
        raise MeasureError(f"{self.path}: no vector named {' or '.join(names)} "
                           f"(the file has {', '.join(self.vectors) or 'none'})")


def read_wrdata(path, min_rows=2):
    """Read one file that ngspice's wrdata wrote after `set wr_singlescale` and `set wr_vecnames`: a
    header of names, the scale first, a complex vector in two adjacent columns under one name. Refuses
    a missing file, an empty or header-only file, non-numeric or non-finite entries, rows of the wrong
    length and a scale that runs backwards."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing (the deck did not write it)")
    with open(path, encoding="utf-8", errors="replace") as fh:
        lines = [ln for ln in fh.read().splitlines() if ln.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    names = lines[0].split()
    if len(names) < 2:
        raise MeasureError(f"{path}: header names {len(names)} columns; a scale and a vector are needed")
    if _is_number(names[0]):
        raise MeasureError(f"{path}: first line is numbers, not vector names (set wr_vecnames)")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}"
                               " (truncated or garbled row)")
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: a field is not a number: {line.strip()[:80]!r}") from None
        if not all(math.isfinite(v) for v in values):
            raise MeasureError(f"{path}:{number}: a field is not finite: {line.strip()[:80]!r}")
        rows.append(values)
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows of data, at least {min_rows} needed")
    data = np.array(rows)
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        at = int(np.argmax(np.diff(scale) < 0)) + 3
        raise MeasureError(f"{path}:{at}: the scale ({names[0]}) runs backwards")
    vectors = {}
    col = 1
    while col < len(names):
        name = names[col]
        if col + 1 < len(names) and names[col + 1] == name:
            vectors[name] = data[:, col] + 1j * data[:, col + 1]
            col += 2
        else:
            vectors[name] = data[:, col]
            col += 1
    return Record(path, names[0], scale, vectors)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def uniform(time, values, t0, t1, step):
    """Values linearly interpolated onto t0, t0+step, ... up to (not including) t1: whole periods
    of every tone whose period divides t1 - t0 then carry equal weight at every point."""
    if time[0] > t0 + 1e-15 or time[-1] < t1 - 1e-15:
        raise MeasureError(f"the record spans {time[0]:.4g} to {time[-1]:.4g} s, "
                           f"not the {t0:.4g} to {t1:.4g} s the window needs (truncated)")
    n = int(round((t1 - t0) / step))
    grid = t0 + step * np.arange(n)
    # Repeated time points (a breakpoint written twice) keep their last value.
    keep = np.append(np.diff(time) > 0, True)
    t, v = time[keep], values[keep]
    if np.iscomplexobj(v):
        return grid, np.interp(grid, t, v.real) + 1j * np.interp(grid, t, v.imag)
    return grid, np.interp(grid, t, v)


def phasor(grid, values, freq):
    """Complex amplitude of the tone at `freq` (Hz) by projection over the window: for a real signal
    A cos(2 pi f t + phi) it gives A e^(j phi); for a complex signal the e^(+j 2 pi f t) part alone.
    The window must hold whole periods of `freq` for the projection to be exact."""
    rot = np.exp(-2j * np.pi * freq * grid)
    mean = np.mean(values * rot)
    return mean if np.iscomplexobj(values) else 2 * mean


def wrap_deg(angle):
    """An angle in degrees folded into (-180, 180]."""
    folded = (angle + 180.0) % 360.0 - 180.0
    return 180.0 if folded == -180.0 else folded


def db20(ratio):
    if ratio <= 0:
        raise MeasureError(f"a ratio of {ratio:g} has no decibel value")
    return 20.0 * math.log10(ratio)


def run_dir():
    """The run folder: $SIGNOFF_DIR under signoff, else the current folder."""
    return os.environ.get("SIGNOFF_DIR", ".")


def emit(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")


def main_guard(main):
    """Run a measurement's main(); a MeasureError prints one clear line (to standard output, which signoff
    keeps in the run's log) and exits 2 with no figure."""
    try:
        main()
    except MeasureError as err:
        print(f"measure error: {err}", flush=True)
        sys.exit(2)
