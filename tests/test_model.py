"""measure/model.py on synthetic block records and on the model's own equations, with known answers."""

import math

import numpy as np
import pytest

import synth
from model import (conversion, evm_pct, gain, input_impedance, lo_timing, parameters, path_figures,
                   pole_frequency, q_path, qam16, read_drive, receiver_gain, tone_gain)
from records import MeasureError, read_wrdata

GAMMA = 4 / math.pi ** 2                 # differential baseband impedance to RF, at 25 % duty
SHUNT = 8 / math.pi ** 2                 # share of a +-1 pulse pair's power at the fundamental


def path_record(path, rf=1500.0, pole=45e6, zbb=150 + 8j, ron=12.0, lag_deg=0.0):
    """A path .ac record: 1 mA into the port, Z_T = 2 R_F / (1 + j f / pole) with `lag_deg` more lag."""
    freq = np.logspace(6, np.log10(3e8), 101)
    current = np.full(len(freq), 1e-3 + 0j)
    zt = 2 * rf / (1 + 1j * freq / pole) * np.exp(-1j * np.radians(lag_deg))
    vbb = zbb * current
    synth.write(path, "frequency", freq, [("iport", current), ("vport", vbb + 2 * ron * current), ("vbb", vbb),
                                          ("vout", zt * current)])
    return read_wrdata(path)


def test_path_figures_known_answer(tmp_path):
    f = path_figures(path_record(str(tmp_path / "path_i.dat")))
    # a one-pole path gives 2 R_F back exactly; R_on is half the port-to-baseband drop
    assert f["zt_ohm"] == pytest.approx(3000.0, rel=1e-4)
    assert f["if_pole_hz"] == pytest.approx(45e6, rel=0.01)
    assert f["ron_ohm"] == pytest.approx(12.0, rel=1e-6)
    assert f["zbb"] == pytest.approx(150 + 8j, rel=1e-6)
    assert f["phase_deg"] == pytest.approx(-math.degrees(math.atan(10 / 45)), abs=0.01)


def test_pole_of_a_known_response():
    freq = np.logspace(6, 9, 301)
    assert pole_frequency(freq, np.abs(1 / (1 + 1j * freq / 30e6))) == pytest.approx(30e6, rel=0.005)
    with pytest.raises(MeasureError, match="3 dB"):
        pole_frequency(freq, np.ones(len(freq)))


@pytest.mark.parametrize("lag", [0.3, -0.3])
def test_q_path_carries_the_phase_of_either_sign(tmp_path, lag):
    i_path = path_figures(path_record(str(tmp_path / "path_i.dat")))
    q_figures = path_figures(path_record(str(tmp_path / "path_q.dat"), rf=1510.0, lag_deg=lag))
    q = q_path(i_path, q_figures)
    model_i = i_path["zt_ohm"] / (1 + 1j * 10e6 / i_path["if_pole_hz"])
    model_q = q["zt_ohm"] / (1 + 1j * 10e6 / q["if_pole_hz"])
    assert math.degrees(np.angle(model_i) - np.angle(model_q)) == pytest.approx(lag, abs=1e-6)
    assert 20 * math.log10(abs(model_q) / abs(model_i)) == pytest.approx(20 * math.log10(1510 / 1500), abs=1e-6)
    assert (q["if_pole_hz"] < i_path["if_pole_hz"]) == (lag > 0)


def test_real_record_is_not_an_ac_record(tmp_path):
    path = str(tmp_path / "path_i.dat")
    freq = np.logspace(6, 8, 20)
    synth.write(path, "frequency", freq, [(n, np.ones(20)) for n in ("iport", "vport", "vbb", "vout")])
    with pytest.raises(MeasureError, match="real"):
        path_figures(read_wrdata(path))


def lo_figures(tmp_path, **kw):
    path = tmp_path / "lo.dat"
    synth.lo_record(str(path), **kw)
    return lo_timing(read_wrdata(str(path)), 0.7, 1e9, 2)


@pytest.mark.parametrize("wi, wq", [(250, 240), (240, 250)])
def test_widths_through_the_switch_on_level_both_orders(tmp_path, wi, wq):
    # linear 20 ps edges: through 0.7 V of 1.2 V a pulse is 20 * (1 - 2 * 0.7 / 1.2) ps narrower than at VDD/2
    f = lo_figures(tmp_path, widths_ps=(wi, wq, wi, wq))
    narrower = 20 * (1 - 2 * 0.7 / 1.2)
    assert f["width_i_s"] * 1e12 == pytest.approx(wi + narrower, abs=0.05)
    assert f["width_q_s"] * 1e12 == pytest.approx(wq + narrower, abs=0.05)
    assert f["skew_q_s"] * 1e12 == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("shift", [2.0, -2.0])
def test_q_skew_sign(tmp_path, shift):
    f = lo_figures(tmp_path, widths_ps=(240, 240, 240, 240), shifts_ps=(0, shift, 0, shift))
    assert f["skew_q_s"] * 1e12 == pytest.approx(shift, abs=0.05)


def test_short_lo_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="periods"):
        lo_figures(tmp_path, periods=2)


def test_gain_matches_the_harmonic_shunt_form():
    # at 25 % duty: |Z_T / Z_BB| |gamma Z_BB || Z_sh| / (c1 |R + gamma Z_BB || Z_sh|), Z_sh = 0.81/0.19 R
    zt, zbb, ron = 3000.0, 150 + 40j, 12.0
    loop = 100 + 2 * ron
    shunt = SHUNT / (1 - SHUNT) * loop
    parallel = GAMMA * zbb * shunt / (GAMMA * zbb + shunt)
    expected = zt / abs(zbb) * abs(parallel) / (math.sqrt(2) / math.pi * abs(loop + parallel))
    assert gain(zt, zbb, ron, 0.25) == pytest.approx(expected, rel=1e-9)
    assert 20 * math.log10(gain(3000.0, 200.0, 0.0, 0.25)) == pytest.approx(20 * math.log10(13.505), abs=0.001)


def test_narrow_pulses_convert_less():
    assert conversion(0.25) == pytest.approx(math.sqrt(2) / math.pi)
    assert conversion(0.2) == pytest.approx(2 * math.sin(0.2 * math.pi) / math.pi)
    assert gain(3000.0, 150.0, 12.0, 0.24) < gain(3000.0, 150.0, 12.0, 0.25)


def test_input_impedance_limits():
    # shorted baseband: the switches alone; open baseband: the harmonic shunt, about 4.3 (100 + 2 R_on)
    assert input_impedance(0j, 10.0, 0.25) == pytest.approx(20.0, abs=1e-9)
    assert input_impedance(1e12 + 0j, 10.0, 0.25) == pytest.approx(20.0 + SHUNT / (1 - SHUNT) * 120.0, rel=1e-6)
    zbb, ron = 150 + 40j, 12.0
    shunt = SHUNT / (1 - SHUNT) * (100 + 2 * ron)
    andrews = 2 * ron + GAMMA * zbb * shunt / (GAMMA * zbb + shunt)
    assert input_impedance(zbb, ron, 0.25) == pytest.approx(andrews, rel=1e-9)


def drive_record(path, outi, outq=None):
    outq = np.zeros(len(outi)) if outq is None else outq
    with open(path, "w") as fh:
        fh.write("outi outq vcm\n")
        for i, q in zip(outi, outq):
            fh.write(f"{i:.9e} {q:.9e} 3.0e-01\n")
    return read_drive(path)


def test_tone_gain_known_answer(tmp_path):
    step = 0.5e-9
    t = (np.arange(600) + 0.5) * step
    rec = drive_record(str(tmp_path / "record.txt"), 10 * 4.472e-3 * np.cos(2 * np.pi * 10e6 * t + 0.4))
    # a factor of 2 in the projection or the amplitude reads 14 or 26 dB
    assert tone_gain(rec, 4.472e-3, step) == pytest.approx(20.0, abs=0.001)


def test_tone_gain_needs_settling_and_window(tmp_path):
    rec = drive_record(str(tmp_path / "record.txt"), np.ones(500))
    with pytest.raises(MeasureError, match="needed"):
        tone_gain(rec, 4.472e-3, 0.5e-9)


@pytest.mark.parametrize("text, match", [("outi outq vcm\n1.0 2.0 0.3\n1.0 2.0\n", "truncated"),
                                         ("outi outq vcm\n1.0 2.0 0.3\n1.0 x 0.3\n", "not a number"),
                                         ("1.0 2.0 0.3\n", "header"), ("", "header")])
def test_bad_drive_record_fails(tmp_path, text, match):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=match):
        read_drive(str(path))


def test_missing_drive_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_drive(str(tmp_path / "record.txt"))


def test_receiver_gain_over_half_an_if_period(tmp_path):
    path = tmp_path / "rx.dat"
    synth.rx_record(str(path), gain_db=21.3, t_end=90e-9)
    assert receiver_gain(read_wrdata(str(path))) == pytest.approx(21.3, abs=0.01)


def test_receiver_gain_needs_no_whole_periods(tmp_path):
    path = tmp_path / "rx.dat"
    synth.rx_record(str(path), gain_db=18.7, t_end=160e-9)
    assert receiver_gain(read_wrdata(str(path)), window=63.3e-9) == pytest.approx(18.7, abs=0.01)


def test_receiver_gain_refuses_a_short_window(tmp_path):
    path = tmp_path / "rx.dat"
    synth.rx_record(str(path), t_end=90e-9)
    with pytest.raises(MeasureError, match="half"):
        receiver_gain(read_wrdata(str(path)), window=40e-9)


def test_qam16_is_balanced_and_seeded():
    a, b = qam16(1024, 16001), qam16(1024, 16001)
    assert np.array_equal(a, b)
    assert not np.array_equal(a, qam16(1024, 16002))
    assert abs(np.mean(a)) < 1e-12
    assert len(set(np.round(a, 6))) == 16 and np.sum(a == 3 - 1j) == 64


@pytest.mark.parametrize("delta", [0.02, -0.02])
def test_evm_of_a_gain_imbalance_both_signs(delta):
    s = qam16(1024, 1)
    r = 0.7 * np.exp(0.5j) * (s.real + 1j * (1 + delta) * s.imag) + (0.01 - 0.02j)
    # the image term -delta/2 conj(s) stays; the common gain 1 + delta/2 is fitted out
    assert evm_pct(r, s) == pytest.approx(100 * abs(delta / 2) / (1 + delta / 2), rel=1e-6)


@pytest.mark.parametrize("phi", [1.0, -1.0])
def test_evm_of_a_phase_imbalance_both_signs(phi):
    s = qam16(1024, 2)
    e = math.radians(phi)
    r = s.real + 1j * (s.imag * math.cos(e) + s.real * math.sin(e))
    # image amplitude |1 - e^(j e)| / |1 + e^(j e)| = tan(e / 2)
    assert evm_pct(r, s) == pytest.approx(100 * math.tan(abs(e) / 2), rel=1e-3)


def test_evm_refuses_unequal_lengths():
    s = qam16(32, 3)
    with pytest.raises(MeasureError, match="received points"):
        evm_pct(s[:-1], s)


def test_parameters_keep_defaults_for_missing_blocks(tmp_path):
    i_path = path_figures(path_record(str(tmp_path / "path_i.dat")))
    lo = {"width_i_s": 240e-12, "width_q_s": 241e-12, "skew_q_s": 1e-12}
    found = parameters(i_path, i_path, lo)
    assert found["ZT_I_OHM"] == pytest.approx(3000.0, rel=1e-4) and found["ZT_Q_OHM"] == found["ZT_I_OHM"]
    assert "NF_DB" not in found and "VOS_I_V" not in found
    found = parameters(i_path, i_path, lo, offset={"vos_mv": 0.5, "vos_q_mv": -0.25, "noise_gain": 16.0,
                                                   "tst_pole_hz": 40e6})
    assert found["VOS_I_V"] == pytest.approx(0.5e-3) and found["VOS_Q_V"] == pytest.approx(-0.25e-3)
    assert found["TAU_TST_S"] == pytest.approx(1 / (2 * math.pi * 40e6))
