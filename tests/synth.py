"""Synthetic records in the form the benches write (ngspice wrdata with wr_singlescale and wr_vecnames),
with known answers, for the measurement tests and for tests/cases/make_cases.py."""

import numpy as np

F_RF, F_LO = 1.010e9, 1.000e9
F_IF = F_RF - F_LO


def write(path, scale_name, scale, vectors):
    """vectors: list of (name, array); a complex array takes two columns under one name."""
    names, cols = [scale_name], [np.asarray(scale, dtype=float)]
    for name, values in vectors:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            cols += [values.real, values.imag]
        else:
            names.append(name)
            cols.append(values.astype(float))
    with open(path, "w") as fh:
        fh.write(" ".join(f"{n:<15}" for n in names) + "\n")
        for row in np.column_stack(cols):
            fh.write(" ".join(f"{v: .8e}" for v in row) + "\n")


def rx_record(path, gain_db=20.0, q_gain_db=None, q_lag_deg=90.0, emf_amp=8.944e-3, zin=100.0 + 0j,
              t_end=300e-9, step=4e-12, p_vdd=0.015, i_ramp_db=0.0, dc_drift=0.0, iport_sign=1.0, f_rf=F_RF):
    """A receiver record: emf at f_rf, I at the signed IF f_rf - F_LO with gain `gain_db` from emf/2, Q
    with `q_gain_db` and lagging I by `q_lag_deg` in the sense of that IF (so leading it in time when the
    tone lies below the LO, as the mixer gives it); the port loaded by `zin`; VDD delivering p_vdd watts.
    i_ramp_db grows I's amplitude linearly by that many dB over the run; dc_drift moves outip by that
    many volts."""
    t = np.arange(0.0, t_end + step / 2, step)
    q_gain_db = gain_db if q_gain_db is None else q_gain_db
    w_rf, w_if = 2 * np.pi * f_rf, 2 * np.pi * (f_rf - F_LO)
    emf = emf_amp * np.cos(w_rf * t)
    avail = emf_amp / 2
    amp_i = avail * 10 ** (gain_db / 20) * 10 ** (i_ramp_db / 20 * t / t_end)
    amp_q = avail * 10 ** (q_gain_db / 20)
    outi = amp_i * np.cos(w_if * t + 0.3)
    outq = amp_q * np.cos(w_if * t + 0.3 - np.radians(q_lag_deg))
    vcm = 0.3
    outip, outin = vcm + outi / 2 + dc_drift * t / t_end, vcm - outi / 2
    outqp, outqn = vcm + outq / 2, vcm - outq / 2
    z0 = 100.0
    cur = emf_amp / (z0 + zin)                      # phasor of the port current
    iport = np.real(cur * np.exp(1j * w_rf * t))
    vport = np.real(cur * zin * np.exp(1j * w_rf * t))
    vdd = np.full_like(t, 1.2)
    ivdd = np.full_like(t, p_vdd / 1.2)
    vddio = np.full_like(t, 3.3)
    ivddio = np.full_like(t, 1e-7)
    write(path, "time", t, [("emf", emf), ("vport", vport), ("iport", iport_sign * iport),
                            ("outi", outi), ("outq", outq), ("outip", outip), ("outin", outin),
                            ("outqp", outqp), ("outqn", outqn), ("vdd", vdd), ("ivdd", ivdd),
                            ("vddio", vddio), ("ivddio", ivddio)])


def lo_record(path, vdd=1.2, widths_ps=(250, 250, 250, 250), shifts_ps=(0, 0, 0, 0), edges_ps=(20, 20, 20, 20),
              periods=6, step=0.1e-12, names=("lo0", "lo90", "lo180", "lo270")):
    """Four trapezoid pulse trains at 1 GHz: phase k nominally rises at k * 250 ps; each pulse has the
    given width at VDD/2, its centre moved by shifts_ps[k], and linear edges of edges_ps[k] (0-100 %)."""
    period = 1e-9
    t = np.arange(0.0, periods * period + step / 2, step)
    vecs = []
    for k in range(4):
        width, shift, edge = widths_ps[k] * 1e-12, shifts_ps[k] * 1e-12, edges_ps[k] * 1e-12
        centre = 0.1e-9 + k * period / 4 + widths_ps[0] * 1e-12 / 2 + shift
        phase = (t - centre + period / 2) % period - period / 2      # time from the nearest centre
        # 1 inside |phase| < width/2 - edge/2, linear down to 0 at width/2 + edge/2
        level = np.clip((width / 2 + edge / 2 - np.abs(phase)) / edge, 0.0, 1.0)
        vecs.append((names[k], vdd * level))
    write(path, "time", t, vecs)


def loop_record(path, a0=1000.0, poles_hz=(1e5, 3e8), sign=1.0, f0=1e3, f1=1e10, per_decade=50):
    """A loop gain a0 / prod(1 + j f / p), written as loopgain; sign = -1 flips it (a wrong probe)."""
    f = np.logspace(np.log10(f0), np.log10(f1), int(per_decade * np.log10(f1 / f0)) + 1)
    loop = sign * a0 * np.ones_like(f, dtype=complex)
    for p in poles_hz:
        loop /= 1 + 1j * f / p
    write(path, "frequency", f, [("loopgain", loop)])
    return f, loop


def startup_record(path, ref_path, t_vdd_us=1.0, quantities=None, t_end_us=10.0, step_us=0.01):
    """A supply ramp settling at t_vdd_us, and quantities given as name: (healthy, entry_us, kind):
    kind 'step' (outside until entry_us, then healthy), 'overshoot' (enters at entry_us - 2, leaves at
    entry_us - 1 by 20 %, back at entry_us) or 'dead' (at 0 all along, healthy value still written to ref)."""
    t = np.arange(0.0, t_end_us + step_us / 2, step_us)
    vdd = np.clip(t / t_vdd_us, 0, 1) * 1.2
    vecs = [("vdd", vdd)]
    ref = []
    for name, (healthy, entry, kind) in (quantities or {}).items():
        if kind == "step":
            x = np.where(t < entry, 0.5 * healthy, healthy)
        elif kind == "overshoot":
            x = np.where(t < entry - 2, 0.5 * healthy, healthy)
            x = np.where((t >= entry - 1) & (t < entry), 1.2 * healthy, x)
        elif kind == "dead":
            x = np.zeros_like(t)
        else:
            raise ValueError(kind)
        vecs.append((name, x))
        ref.append((name, np.array([healthy])))
    write(path, "time", t * 1e-6, vecs)
    write(ref_path, "v(vdd)", np.array([1.2]), ref)


SELFTEST_NODES = {"outip": 0.312, "outin": 0.298, "outqp": 0.305, "outqn": 0.301,
                  "vcm": 0.300, "vref_n": 0.512, "vref_p": 0.689, "vbias": 0.744}


def selftest_record(path, errors_mv=(0.0,) * 8, settle=3, order=tuple(range(8)), drop_strobe=None,
                    extra_select=None, extra_pulse=None, done=True, t_end=None, step=1e-9, vdd=1.2):
    """A self-test record as the sequencer gives it, with `settle` cycles of settling in place of 25: clk10m
    rising at 2 ns + k * 100 ns, start taken at edge 1, select k (the k-th entry of `order`) from edge
    2 + settle + (settle + 1) k, its strobe one cycle before the next select, done two edges after the last
    strobe. Outputs change 0.3 ns after their edge, with 0.1 ns ramps. ATEST reads the selected node plus
    errors_mv[k]. An entry None in `order` selects nothing at that step, drop_strobe leaves that strobe
    out, extra_select = (k, j) raises sel_j beside the k-th select, extra_pulse = (j, on, off) raises
    sel_j between those times too, done=False never raises done, and t_end cuts the record."""
    period, delay = 100e-9, 0.3e-9
    edge = lambda n: 2e-9 + n * period
    first_select = 2 + settle
    last_edge = first_select + 8 * (settle + 1) + 4
    t_end = edge(last_edge) if t_end is None else t_end
    t = np.arange(0.0, t_end + step / 2, step)

    def level(intervals):
        """vdd between each (on, off) pair of times, with 0.1 ns ramps."""
        v = np.zeros_like(t)
        for on, off in intervals:
            v += np.clip((t - on) / 0.1e-9, 0, 1) - np.clip((t - off) / 0.1e-9, 0, 1)
        return vdd * np.clip(v, 0, 1)

    clk = level([(edge(n) - 0.05e-9, edge(n) + 50e-9) for n in range(last_edge + 1)])
    start = level([(50e-9, 150e-9)])
    names = list(SELFTEST_NODES)
    selects = [[] for _ in range(8)]
    strobes = []
    atest = np.zeros_like(t)
    for k in range(8):
        on = edge(first_select + k * (settle + 1)) + delay
        off = on + (settle + 1) * period
        if order[k] is not None:
            selects[order[k]].append((on, off))
            atest[(t >= on) & (t < off)] = SELFTEST_NODES[names[order[k]]] + errors_mv[k] * 1e-3
        if extra_select and extra_select[0] == k:
            selects[extra_select[1]].append((on, off))
        if drop_strobe != k:
            strobes.append((off - period, off))
    if extra_pulse:
        selects[extra_pulse[0]].append(extra_pulse[1:])
    done_at = edge(first_select + 8 * (settle + 1) + 2) + delay
    vecs = [("clk10m", clk), ("start", start), ("strobe", level(strobes)),
            ("done", level([(done_at, t_end + 1e-6)] if done else []))]
    vecs += [(f"sel{j}", level(selects[j])) for j in range(8)]
    vecs.append(("atest", atest))
    vecs += [(name, np.full_like(t, value)) for name, value in SELFTEST_NODES.items()]
    vecs.append(("vdd", np.full_like(t, vdd)))
    write(path, "time", t, vecs)
