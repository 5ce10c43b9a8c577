"""Parameters of the receiver model from block records, its equations, and the figures of its runs."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lo import timing  # noqa: E402
from records import MeasureError, Record, db20, phasor, uniform  # noqa: E402

RS_OHM = 100.0           # differential source
F_LO = 1.0e9
F_IF = 10.0e6


def at_frequency(freq, values, f0):
    """A complex response at f0, interpolated on log frequency between its two nearest points."""
    if not freq[0] <= f0 <= freq[-1]:
        raise MeasureError(f"the sweep runs from {freq[0]:.4g} to {freq[-1]:.4g} Hz and misses {f0:.4g} Hz")
    x = np.log(freq)
    return complex(np.interp(math.log(f0), x, values.real) + 1j * np.interp(math.log(f0), x, values.imag))


def pole_frequency(freq, magnitude):
    """The first frequency where magnitude falls 3 dB below its value at the sweep's start."""
    edge = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < edge)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError(f"the response never falls 3 dB below its start between {freq[0]:.4g} and "
                           f"{freq[-1]:.4g} Hz")
    k = below[0]
    x0, x1 = math.log(freq[k - 1]), math.log(freq[k])
    y0, y1 = magnitude[k - 1], magnitude[k]
    return math.exp(x0 + (edge - y0) / (y1 - y0) * (x1 - x0))


def path_figures(rec, f_if=F_IF):
    """Transimpedance, IF pole, baseband impedance and switch resistance of one path's .ac record (the
    differential current into RFP as iport, the port, baseband and output voltages).

    zt_ohm is |Z_T| at the IF divided by the pole's own roll-off there, so that a one-pole path of pole
    if_pole_hz has the path's exact gain at the IF; phase_deg is the path's phase at the IF."""
    freq = rec.scale
    current = rec.get("iport")
    if not np.iscomplexobj(current):
        raise MeasureError(f"{rec.path}: iport is real; an .ac record is complex")
    if np.any(np.abs(current) == 0):
        raise MeasureError(f"{rec.path}: no current reaches the port at some frequency")
    zt = rec.get("vout") / current
    zbb = rec.get("vbb") / current
    ron = 0.5 * (rec.get("vport") - rec.get("vbb")) / current
    pole = pole_frequency(freq, np.abs(zt))
    zt_if = at_frequency(freq, zt, f_if)
    zbb_if = at_frequency(freq, zbb, f_if)
    ron_if = at_frequency(freq, ron, f_if)
    if ron_if.real <= 0 or zbb_if.real <= 0:
        raise MeasureError(f"{rec.path}: the switch ({ron_if.real:.4g} ohm) or the baseband node "
                           f"({zbb_if.real:.4g} ohm) has no positive resistance at the IF")
    return {
        "zt_ohm": abs(zt_if) * abs(1 + 1j * f_if / pole),
        "if_pole_hz": pole,
        "phase_deg": math.degrees(np.angle(zt_if)),
        "gain_if_ohm": abs(zt_if),
        "zbb": zbb_if,
        "ron_ohm": ron_if.real,
        "freq": freq,
        "zt": zt,
    }


def q_path(i_path, q_path_figures, f_if=F_IF):
    """ZT and pole of the Q path such that the model's Q path has the Q path's gain at the IF and lags the
    model's I path by as much as the Q path lags the I path there."""
    lag = math.radians(i_path["phase_deg"] - q_path_figures["phase_deg"])
    angle = math.atan(f_if / i_path["if_pole_hz"]) + lag
    if not 0 < angle < math.pi / 2:
        raise MeasureError(f"the Q path's phase at the IF ({q_path_figures['phase_deg']:.3f} deg) cannot be "
                           "a single pole's")
    pole = f_if / math.tan(angle)
    return {"zt_ohm": q_path_figures["gain_if_ohm"] * abs(1 + 1j * f_if / pole), "if_pole_hz": pole}


def lo_timing(rec, level, f_lo=F_LO, periods=2):
    """Mean I and Q pulse widths (s) through `level` over the last whole LO periods, and the Q centre's
    delay against quadrature (s, positive when Q comes late)."""
    _, width_i, width_q, skew = timing(rec, level, f_lo, periods)
    return {"width_i_s": width_i, "width_q_s": width_q, "skew_q_s": skew / (2 * math.pi) / f_lo}


def conversion(duty):
    """Fundamental of a +-1 pulse pair of duty `duty` a pulse, as one I or Q path sees the RF."""
    return 2.0 * math.sin(math.pi * duty) / math.pi


def gain(zt_if, zbb, ron, duty):
    """Conversion gain, available source voltage to differential output: 2 c1 |Z_T| / |R + 2 D Z_BB|,
    R = R_S + 2 R_on, from the charge each path takes from the source in its pulses. At D = 1/4 it equals
    the form with the harmonic re-radiation loss as a shunt of 0.81/0.19 R across (4/pi^2) Z_BB ("N-path
    Receivers and Filters: From RF to mmWave", section 1.2)."""
    return 2.0 * conversion(duty) * zt_if / abs(RS_OHM + 2.0 * ron + 2.0 * duty * zbb)


def input_impedance(zbb, ron, duty):
    """Differential input impedance at the RF tone with both paths alike: the port current's fundamental
    is (E / R) (4 D - 2 c1^2 Z_BB / (R + 2 D Z_BB))."""
    loop = RS_OHM + 2.0 * ron
    c1 = conversion(duty)
    current = (4.0 * duty - 2.0 * c1 ** 2 * zbb / (loop + 2.0 * duty * zbb)) / loop
    return 1.0 / current - RS_OHM


def s11_db(zin):
    return db20(abs((zin - RS_OHM) / (zin + RS_OHM)))


def tone_gain(rec, amplitude, step, f_if=F_IF, settle=100e-9, window=200e-9):
    """Gain of the model's I output over the last `window` of a drive record at `step` (s), after at least
    `settle`, for an envelope tone of `amplitude` (available V) at f_if."""
    outi = rec.get("outi")
    n = int(round(window / step))
    needed = n + int(round(settle / step))
    if len(outi) < needed:
        raise MeasureError(f"{rec.path}: {len(outi)} samples, at least {needed} needed (settling and window)")
    grid = step * (np.arange(len(outi))[-n:] + 0.5)
    periods = window * f_if
    if abs(periods - round(periods)) > 1e-6:
        raise MeasureError(f"a window of {window:g} s holds {periods:g} IF periods, not a whole number")
    return db20(abs(phasor(grid, outi[-n:], f_if)) / amplitude)


def tone_amplitude(grid, values, freq):
    """Amplitude of the tone at `freq` by a least-squares fit of a constant and that tone, which needs no
    whole number of periods in the window."""
    angle = 2 * np.pi * freq * (grid - grid[0])
    basis = np.column_stack([np.ones_like(grid), np.cos(angle), np.sin(angle)])
    coeffs, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(coeffs[1], coeffs[2]))


def receiver_gain(rec, f_rf=1.010e9, f_lo=F_LO, window=50e-9, step=0.5e-12):
    """Gain of a whole-receiver record (rx.dat) over its last `window`: I at the IF over half the source
    EMF at the RF tone, each fitted. Half an IF period is the shortest window the fit takes."""
    f_if = abs(f_rf - f_lo)
    if window * f_if < 0.5 - 1e-9:
        raise MeasureError(f"a window of {window:g} s holds {window * f_if:.3g} IF periods; the fit needs at "
                           "least half of one")
    t1 = rec.scale[-1]
    grid, emf = uniform(rec.scale, rec.get("emf"), t1 - window, t1, step)
    _, outi = uniform(rec.scale, rec.get("outi"), t1 - window, t1, step)
    source = tone_amplitude(grid, emf, f_rf)
    if source <= 0:
        raise MeasureError("the source EMF carries no RF tone")
    return db20(tone_amplitude(grid, outi, f_if) / (source / 2))


def qam16(count, seed):
    """`count` 16-QAM symbols (levels +-1, +-3), every symbol equally often in a seeded order, so that
    their mean is exactly zero and DC removal takes nothing from them."""
    if count % 16:
        raise ValueError("the count of symbols must be a multiple of 16")
    levels = np.array([-3.0, -1.0, 1.0, 3.0])
    points = (levels[:, None] + 1j * levels[None, :]).ravel()
    return np.random.default_rng(seed).permutation(np.tile(points, count // 16))


def evm_pct(received, symbols):
    """RMS error vector over the RMS symbol, in %, after the mean of the received points is removed and
    one complex gain is fitted; no image term is fitted, so I/Q imbalance stays in the figure."""
    received = np.asarray(received, dtype=complex)
    symbols = np.asarray(symbols, dtype=complex)
    if len(received) != len(symbols) or len(symbols) < 16:
        raise MeasureError(f"{len(received)} received points for {len(symbols)} symbols")
    r = received - np.mean(received)
    g = np.vdot(symbols, r) / np.vdot(symbols, symbols)
    if abs(g) == 0:
        raise MeasureError("the received points carry nothing of the symbols")
    error = r / g - symbols
    return 100.0 * math.sqrt(np.mean(np.abs(error) ** 2) / np.mean(np.abs(symbols) ** 2))


def read_drive(path):
    """The model's drive record: a header line, then outi outq vcm a line. Refuses a missing, empty,
    short or garbled record."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing (the model run did not write it)")
    with open(path) as fh:
        lines = [ln for ln in fh.read().splitlines() if ln.strip()]
    if not lines or lines[0].split() != ["outi", "outq", "vcm"]:
        raise MeasureError(f"{path}: no header 'outi outq vcm'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 3:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where 3 are needed (truncated or garbled)")
        try:
            rows.append([float(f) for f in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: a field is not a number: {line.strip()[:80]!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} rows of data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return Record(path, "sample", np.arange(len(rows)), {"outi": data[:, 0], "outq": data[:, 1], "vcm": data[:, 2]})


def parameters(i_path, q_figures, lo, offset=None, noise=None, bias=None):
    """rx_model's parameters from the block figures; what is not given keeps the model's default."""
    q = q_path(i_path, q_figures)
    found = {
        "ZT_I_OHM": i_path["zt_ohm"],
        "ZT_Q_OHM": q["zt_ohm"],
        "IF_POLE_I_HZ": i_path["if_pole_hz"],
        "IF_POLE_Q_HZ": q["if_pole_hz"],
        "ZBB_RE_OHM": i_path["zbb"].real,
        "ZBB_IM_OHM": i_path["zbb"].imag,
        "RON_OHM": i_path["ron_ohm"],
        "WIDTH_I_S": lo["width_i_s"],
        "WIDTH_Q_S": lo["width_q_s"],
        "SKEW_Q_S": lo["skew_q_s"],
    }
    if offset:
        found.update({
            "VOS_I_V": offset["vos_mv"] * 1e-3,
            "VOS_Q_V": offset["vos_q_mv"] * 1e-3,
            "NOISE_GAIN_TST": offset["noise_gain"],
            "TAU_TST_S": 1.0 / (2 * math.pi * offset["tst_pole_hz"]),
        })
    if noise:
        found["NF_DB"] = noise["nf_db"]
    if bias:
        found.update({"VCM_V": bias["vcm_v"], "VREF_N_V": bias["vref_n_v"], "VREF_P_V": bias["vref_p_v"],
                      "VBIAS_V": bias["vbias_v"]})
    return found
