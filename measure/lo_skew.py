"""I/Q phase error of lo_gen per ps of CLKP/CLKN skew, from lo_skew's records with CLKN late and early."""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lo import supply, timing  # noqa: E402
from records import MeasureError, emit, main_guard, read_wrdata, run_dir  # noqa: E402


def parse(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--skew-ps", type=float, required=True,
                    help="CLKN delay against CLKP in the late record; the early record has its negative, ps")
    ap.add_argument("--late", default=None, help="record with CLKN late (default: lo_late.dat in the run folder)")
    ap.add_argument("--early", default=None, help="record with CLKN early (default: lo_early.dat in the run folder)")
    ap.add_argument("--vdd", type=float, default=None, help="supply, V (default: $SIGNOFF_VDD)")
    ap.add_argument("--f-lo", type=float, default=1.0e9, help="LO frequency, Hz")
    ap.add_argument("--periods", type=int, default=2, help="whole LO periods measured at the end")
    ap.add_argument("--budget-deg", type=float, default=0.26,
                    help="phase error that the budget leaves to clock skew, deg")
    return ap.parse_args(argv)


def sensitivity(late, early, vdd, f_lo, periods, skew_ps):
    """Phase errors (deg, positive when Q comes late) with CLKN late and early by skew_ps, timed through
    VDD/2 as lo_mc times them, and the slope between them (deg/ps)."""
    if skew_ps <= 0:
        raise MeasureError(f"a skew of {skew_ps:g} ps gives no slope; it must be positive")
    errors = []
    for rec in (late, early):
        _, _, _, skew = timing(rec, vdd / 2, f_lo, periods)
        errors.append(math.degrees(skew))
    return errors[0], errors[1], (errors[0] - errors[1]) / (2 * skew_ps)


def main(argv=None):
    args = parse(argv)
    vdd = supply(args.vdd)
    late = read_wrdata(args.late or os.path.join(run_dir(), "lo_late.dat"))
    early = read_wrdata(args.early or os.path.join(run_dir(), "lo_early.dat"))
    pos, neg, sens = sensitivity(late, early, vdd, args.f_lo, args.periods, args.skew_ps)
    if sens == 0:
        raise MeasureError("the phase error does not move with the clock skew")
    emit("phase_err_pos_deg", pos)
    emit("phase_err_neg_deg", neg)
    emit("skew_sens_deg_per_ps", sens)
    emit("skew_allow_ps", args.budget_deg / abs(sens))


if __name__ == "__main__":
    main_guard(main)
