"""Phase margins from the loop gains that the loop benches write."""

import argparse
import glob
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from records import MeasureError, emit, main_guard, read_wrdata, run_dir  # noqa: E402


def parse(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("files", nargs="*", help="loop files (default: loop_*.dat in the run folder)")
    return ap.parse_args(argv)


def figure_of(path):
    """The figure that a file loop_<figure>__<loading>.dat carries."""
    base = os.path.basename(path)
    if not (base.startswith("loop_") and base.endswith(".dat") and "__" in base):
        raise MeasureError(f"{path}: not named loop_<figure>__<loading>.dat")
    return base[len("loop_"):].split("__")[0]


def margin(freq, loop):
    """(phase margin in deg, unity-gain frequency in Hz, |T| at 10 MHz or None).

    The margin is 180 + phase(T) where |T| falls through 1, the least over all such crossings, with the
    phase unwrapped from the lowest frequency; the unity-gain frequency is the highest crossing. T is
    signed so that negative feedback is positive and real at low frequency: a loop gain below 1 there,
    one that never falls through 1, or a phase nearer 180 deg than 0 gives no figure.
    """
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    mag = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90.0:
        raise MeasureError(f"the loop gain's phase is {phase[0]:.1f} deg at {freq[0]:.3g} Hz: positive feedback, "
                           "or a probe read the wrong way round")
    if mag[0] <= 1.0:
        raise MeasureError(f"the loop gain is {mag[0]:.3g} at {freq[0]:.3g} Hz: no loop gain to cross 1")
    logf, logm = np.log10(freq), np.log10(mag)
    margins, ugfs = [], []
    for k in range(len(freq) - 1):
        if logm[k] > 0 >= logm[k + 1]:
            x = logm[k] / (logm[k] - logm[k + 1])
            ugfs.append(10 ** (logf[k] + x * (logf[k + 1] - logf[k])))
            margins.append(180.0 + phase[k] + x * (phase[k + 1] - phase[k]))
    if not margins:
        raise MeasureError(f"the loop gain never falls through 1 up to {freq[-1]:.3g} Hz")
    t10m = None
    if freq[0] <= 10e6 <= freq[-1]:
        t10m = 10 ** np.interp(math.log10(10e6), logf, logm)
    return min(margins), max(ugfs), t10m


def main(argv=None):
    args = parse(argv)
    files = args.files or sorted(glob.glob(os.path.join(run_dir(), "loop_*.dat")))
    if not files:
        raise MeasureError(f"no loop_*.dat in {run_dir()}: the deck wrote no loop gain")
    results = []
    for path in files:
        rec = read_wrdata(path, min_rows=10)
        loop = rec.get("loopgain")
        if not np.iscomplexobj(loop):
            raise MeasureError(f"{path}: loopgain is real; an .ac loop gain has two columns")
        results.append((figure_of(path), path) + margin(rec.scale, loop))
    for name, path, pm, ugf, t10m in results:
        print(f"# {os.path.basename(path)}")
        emit(name, pm)
        emit("ugf_mhz", ugf / 1e6)
        if t10m is not None:
            emit("t10m", t10m)


if __name__ == "__main__":
    main_guard(main)
