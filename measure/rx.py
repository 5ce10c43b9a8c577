"""Figures of the whole receiver from the rx deck's record (rx.dat)."""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from records import MeasureError, db20, emit, main_guard, phasor, read_wrdata, run_dir, uniform, wrap_deg  # noqa: E402

Z0 = 100.0               # reference impedance of S11, ohm (the differential source)
SETTLE_DB = 0.05         # largest change of I or Q amplitude between the two IF periods
SETTLE_DEG = 0.2         # largest change of I or Q phase between them
SETTLE_DC = 1e-3         # largest change of a single-ended output's mean, V


def parse(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--file", default=None, help="record to read (default: rx.dat in the run folder)")
    ap.add_argument("--f-rf", type=float, default=1.010e9, help="RF tone, Hz")
    ap.add_argument("--f-lo", type=float, default=1.000e9, help="LO frequency, Hz")
    ap.add_argument("--settle", type=float, default=40e-9, help="settling before the window, s")
    ap.add_argument("--window", type=float, default=200e-9, help="measured window at the record's end, s")
    ap.add_argument("--step", type=float, default=0.5e-12, help="resampling step, s")
    return ap.parse_args(argv)


def iq_phasors(grid, outi, outq, f_if):
    return phasor(grid, outi, f_if), phasor(grid, outq, f_if)


def settled(time, rec, t0, t1, step, f_if):
    """MeasureError unless the two IF periods of the window agree within SETTLE_DB and SETTLE_DEG on I
    and Q, and the mean of every single-ended output within SETTLE_DC."""
    mid = 0.5 * (t0 + t1)
    halves = []
    for a, b in ((t0, mid), (mid, t1)):
        g, i = uniform(time, rec.get("outi"), a, b, step)
        _, q = uniform(time, rec.get("outq"), a, b, step)
        halves.append(iq_phasors(g, i, q, f_if))
    for k, name in enumerate("IQ"):
        p1, p2 = halves[0][k], halves[1][k]
        d_db = abs(db20(abs(p2)) - db20(abs(p1)))
        d_deg = abs(wrap_deg(math.degrees(np.angle(p2) - np.angle(p1))))
        if d_db > SETTLE_DB or d_deg > SETTLE_DEG:
            raise MeasureError(f"unsettled window: {name} moves {d_db:.3f} dB and {d_deg:.3f} deg between "
                               f"its two IF periods (limits {SETTLE_DB} dB, {SETTLE_DEG} deg)")
    for name in ("outip", "outin", "outqp", "outqn"):
        v = rec.get(name)
        _, a = uniform(time, v, t0, mid, step)
        _, b = uniform(time, v, mid, t1, step)
        move = abs(np.mean(b) - np.mean(a))
        if move > SETTLE_DC:
            raise MeasureError(f"unsettled window: the mean of {name} moves {move * 1e3:.3f} mV between the "
                               f"two IF periods (limit {SETTLE_DC * 1e3:.0f} mV)")


def measure(rec, f_rf, f_lo, settle, window, step):
    """Figures over the last `window` (two IF periods) of the record.

    gain_db is 20 log10 |I| over |emf| / 2, the available source voltage. s11_db comes from the incident
    and reflected waves on 100 ohm at the RF tone. The wanted sideband of I + jQ lies at f_RF - f_LO, so
    I leads Q by 90 deg with the tone above the LO and lags it below; sideband_db is the wanted over the
    image sideband and phase_imb_deg the quadrature error against that sign. power_mw is the mean of
    vdd * ivdd + vddio * ivddio. An unsettled window gives no figure (settled()).
    """
    f_signed = f_rf - f_lo
    if f_signed == 0:
        raise MeasureError("the RF tone sits on the LO: a zero IF has no quadrature to measure")
    f_if = abs(f_signed)
    quadrature_deg = math.copysign(90.0, f_signed)
    time = rec.scale
    t1 = time[-1]
    if t1 < settle + window - 1e-12 or time[0] > t1 - window + 1e-12:
        raise MeasureError(f"the record runs from {time[0] * 1e9:.4g} to {t1 * 1e9:.4g} ns; the run needs "
                           f"{settle * 1e9:.4g} ns of settling and then a {window * 1e9:.4g} ns window on record: "
                           "truncated")
    t0 = t1 - window
    for f in (f_rf, f_if):
        periods = window * f
        if abs(periods - round(periods)) > 1e-6 * periods:
            raise MeasureError(f"the window of {window:g} s holds {periods:g} periods of {f:g} Hz, not a whole number")
    settled(time, rec, t0, t1, step, f_if)

    def win(name):
        return uniform(time, rec.get(name), t0, t1, step)[1]

    grid = uniform(time, rec.get("emf"), t0, t1, step)[0]
    emf = phasor(grid, win("emf"), f_rf)
    if abs(emf) <= 0:
        raise MeasureError("the source EMF carries no RF tone")
    i_ph, q_ph = iq_phasors(grid, win("outi"), win("outq"), f_if)
    z = win("outi") + 1j * win("outq")
    wanted = abs(phasor(grid, z, f_signed))
    image = abs(phasor(grid, z, -f_signed))
    v, i = win("vport"), win("iport")
    a = phasor(grid, (v + Z0 * i) / (2 * math.sqrt(Z0)), f_rf)
    b = phasor(grid, (v - Z0 * i) / (2 * math.sqrt(Z0)), f_rf)
    power = np.mean(win("vdd") * win("ivdd")) + np.mean(win("vddio") * win("ivddio"))
    if power <= 0:
        raise MeasureError(f"supply power reads {power * 1e3:.4g} mW: a supply current has the wrong sign")
    if image <= 0:
        raise MeasureError("I + jQ has no image sideband at all: the record looks synthetic or clipped")
    return {
        "gain_db": db20(abs(i_ph) / (abs(emf) / 2)),
        "s11_db": db20(abs(b) / abs(a)),
        "sideband_db": db20(wanted / image),
        "gain_imb_db": abs(db20(abs(i_ph) / abs(q_ph))),
        "phase_imb_deg": abs(wrap_deg(math.degrees(np.angle(i_ph) - np.angle(q_ph)) - quadrature_deg)),
        "power_mw": power * 1e3,
    }


def main(argv=None):
    args = parse(argv)
    path = args.file or os.path.join(run_dir(), "rx.dat")
    rec = read_wrdata(path)
    figures = measure(rec, args.f_rf, args.f_lo, args.settle, args.window, args.step)
    for name, value in figures.items():
        emit(name, value)


if __name__ == "__main__":
    main_guard(main)
