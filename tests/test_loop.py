"""measure/loop.py on loop gains with known phase margins."""

import math

import numpy as np
import pytest

import synth
from loop import margin
from records import MeasureError


def analytic_pm(a0, poles):
    # |T| = 1 solved on a fine grid of the closed form, then 180 + phase there
    f = np.logspace(0, 12, 400001)
    t = a0 / np.prod([1 + 1j * f / p for p in poles], axis=0)
    k = np.argmin(np.abs(np.abs(t) - 1))
    return 180 + math.degrees(np.angle(t[k])), f[k]


@pytest.mark.parametrize("poles", [(1e5, 3e8), (1e5, 1e8), (1e5, 5e8, 2e9)])
def test_known_margin(tmp_path, poles):
    f, loop = synth.loop_record(str(tmp_path / "loop_pm_dm_deg__rx.dat"), a0=1000.0, poles_hz=poles)
    pm, ugf, t10m = margin(f, loop)
    expected, f_u = analytic_pm(1000.0, poles)
    assert pm == pytest.approx(expected, abs=0.3)
    assert ugf == pytest.approx(f_u, rel=0.02)
    assert t10m == pytest.approx(abs(1000.0 / np.prod([1 + 1j * 1e7 / p for p in poles])), rel=0.01)


def test_flipped_probe_fails(tmp_path):
    f, loop = synth.loop_record(str(tmp_path / "x.dat"), sign=-1.0)
    with pytest.raises(MeasureError, match="positive feedback"):
        margin(f, loop)


def test_no_gain_fails(tmp_path):
    f, loop = synth.loop_record(str(tmp_path / "x.dat"), a0=0.5)
    with pytest.raises(MeasureError, match="no loop gain"):
        margin(f, loop)


def test_never_crossing_fails(tmp_path):
    f, loop = synth.loop_record(str(tmp_path / "x.dat"), a0=1e6, poles_hz=(1e2,), f1=1e6)
    with pytest.raises(MeasureError, match="never falls"):
        margin(f, loop)


@pytest.mark.parametrize("phases, least", [((-150.0, -100.0), 30.0), ((-100.0, -150.0), 30.0)])
def test_least_margin_of_two_crossings_in_either_order(phases, least):
    # |T| falls through 1 at 1 MHz, comes back to 2 and falls through 1 again at 10 MHz; the phase at
    # each crossing is set, so the margins are 180 + phase there
    f = np.logspace(3, 9, 601)
    logf = np.log10(f)
    logmag = np.interp(logf, [3, 6, 6.5, 7, 9], [2, 0, np.log10(2), 0, -2])
    phase = np.interp(logf, [3, 6, 7, 9], [0, phases[0], phases[1], phases[1] - 30])
    pm, ugf, _ = margin(f, 10 ** logmag * np.exp(1j * np.radians(phase)))
    assert pm == pytest.approx(least, abs=0.5)
    assert ugf == pytest.approx(1e7, rel=0.02)


def test_cli_prints_one_margin_per_file(tmp_path, measure_cli):
    synth.loop_record(str(tmp_path / "loop_pm_dm_deg__rx.dat"), poles_hz=(1e5, 3e8))
    synth.loop_record(str(tmp_path / "loop_pm_dm_deg__tst.dat"), poles_hz=(1e5, 1e8))
    synth.loop_record(str(tmp_path / "loop_pm_cm_deg__rx.dat"), poles_hz=(1e5, 5e8))
    code, figs, out = measure_cli("loop.py", env={"SIGNOFF_DIR": str(tmp_path)})
    assert code == 0, out
    assert len(figs["pm_dm_deg"]) == 2 and len(figs["pm_cm_deg"]) == 1
    assert min(figs["pm_dm_deg"]) == pytest.approx(analytic_pm(1000.0, (1e5, 1e8))[0], abs=0.3)


def test_cli_without_files_fails(tmp_path, measure_cli):
    code, figs, out = measure_cli("loop.py", env={"SIGNOFF_DIR": str(tmp_path)})
    assert code == 2 and not figs
