"""measure/lo.py on synthetic pulse trains with known widths, centres, gaps and edges."""

import math

import pytest

import synth
from lo import measure
from lo_skew import sensitivity
from records import MeasureError, Record, read_wrdata


def figures(tmp_path, gap_level=0.6, **kw):
    path = tmp_path / "lo.dat"
    synth.lo_record(str(path), **kw)
    return measure(read_wrdata(str(path)), 1.2, 1e9, 2, gap_level)


def test_ideal_quadrature(tmp_path):
    f = figures(tmp_path, widths_ps=(245, 245, 245, 245))
    assert f["gain_err_db"] == pytest.approx(0.0, abs=1e-4)
    assert f["phase_err_deg"] == pytest.approx(0.0, abs=0.01)
    assert f["width_i_ps"] == pytest.approx(245.0, abs=0.05)
    assert f["gap_ps"] == pytest.approx(5.0, abs=0.1)


@pytest.mark.parametrize("shift, err", [(2.7778, 1.0), (-2.7778, -1.0)])
def test_phase_error_sign_follows_q_timing(tmp_path, shift, err):
    f = figures(tmp_path, widths_ps=(240, 240, 240, 240), shifts_ps=(0, shift, 0, shift))
    assert f["phase_err_deg"] == pytest.approx(err, abs=0.02)


def test_i_late_reads_negative(tmp_path):
    f = figures(tmp_path, widths_ps=(240, 240, 240, 240), shifts_ps=(2.7778, 0, 2.7778, 0))
    assert f["phase_err_deg"] == pytest.approx(-1.0, abs=0.02)


@pytest.mark.parametrize("wi, wq", [(250, 240), (240, 250)])
def test_gain_error_from_duty_both_orders(tmp_path, wi, wq):
    f = figures(tmp_path, widths_ps=(wi, wq, wi, wq), shifts_ps=(0, (wq - wi) / 2, 0, (wq - wi) / 2))
    expected = 20 * math.log10(math.sin(math.pi * wi / 1000) / math.sin(math.pi * wq / 1000))
    assert f["gain_err_db"] == pytest.approx(expected, abs=0.002)


def test_swapped_q_phases_are_caught(tmp_path):
    # lo90 and lo270 exchanged: Q is inverted, the centres read 180 deg off
    f = figures(tmp_path, widths_ps=(240, 240, 240, 240), shifts_ps=(0, 500, 0, -500))
    assert abs(f["phase_err_deg"]) == pytest.approx(180.0, abs=0.05)


@pytest.mark.parametrize("shifts", [(0, 3, 0, 0), (0, 0, 3, 0)])
def test_gap_is_the_least_in_either_order(tmp_path, shifts):
    # 240 ps pulses leave 10 ps gaps; moving one pulse 3 ps late makes 13 ps before it and 7 ps after it
    f = figures(tmp_path, widths_ps=(240, 240, 240, 240), shifts_ps=shifts, gap_level=0.6)
    assert f["gap_ps"] == pytest.approx(7.0, abs=0.1)


@pytest.mark.parametrize("edges", [(20, 20, 30, 20), (30, 20, 20, 20)])
def test_edge_is_the_slowest_in_either_order(tmp_path, edges):
    f = figures(tmp_path, widths_ps=(240, 240, 240, 240), edges_ps=edges)
    assert f["edge_ps"] == pytest.approx(0.8 * 30, abs=0.2)


def test_overlap_gives_negative_gap(tmp_path):
    f = figures(tmp_path, widths_ps=(256, 256, 256, 256))
    assert f["gap_ps"] == pytest.approx(-6.0, abs=0.1)


def test_extra_pulse_fails(tmp_path):
    path = tmp_path / "lo.dat"
    synth.lo_record(str(path), widths_ps=(240, 240, 240, 240), names=("lo0", "lo90", "lo0x", "lo270"))
    with pytest.raises(MeasureError, match="lo180"):
        measure(read_wrdata(str(path)), 1.2, 1e9, 2, 0.6)


def test_short_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="periods"):
        figures(tmp_path, periods=2)


def cut_record(tmp_path, start_ns, stop_ns):
    path = tmp_path / "lo.dat"
    synth.lo_record(str(path), widths_ps=(245, 245, 245, 245))
    rec = read_wrdata(str(path))
    keep = (rec.scale >= start_ns * 1e-9) & (rec.scale <= stop_ns * 1e-9)
    return Record(rec.path, rec.scale_name, rec.scale[keep], {k: v[keep] for k, v in rec.vectors.items()})


def test_record_just_holding_two_periods_is_measured(tmp_path):
    # lo0 rises at 1.1 ns; its windows need the record from 0.975 to 3.1625 ns
    f = measure(cut_record(tmp_path, 0.97, 3.165), 1.2, 1e9, 2, 0.6)
    assert f["width_i_ps"] == pytest.approx(245.0, abs=0.05)
    assert f["phase_err_deg"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("start_ns, stop_ns", [(0.97, 3.16), (0.98, 3.165)])
def test_record_short_at_either_end_fails(tmp_path, start_ns, stop_ns):
    with pytest.raises(MeasureError, match="periods"):
        measure(cut_record(tmp_path, start_ns, stop_ns), 1.2, 1e9, 2, 0.6)


def test_cli_needs_a_supply(tmp_path, measure_cli):
    synth.lo_record(str(tmp_path / "lo.dat"))
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": ""}
    code, figs, out = measure_cli("lo.py", env=env)
    assert code != 0 and not figs
    code, figs, out = measure_cli("lo.py", env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"})
    assert code == 0, out
    assert figs["phase_err_deg"][0] == pytest.approx(0.0, abs=0.01)


def skew_records(tmp_path, late_ps, early_ps):
    late, early = tmp_path / "lo_late.dat", tmp_path / "lo_early.dat"
    synth.lo_record(str(late), widths_ps=(240, 240, 240, 240), shifts_ps=(0, late_ps, 0, late_ps))
    synth.lo_record(str(early), widths_ps=(240, 240, 240, 240), shifts_ps=(0, early_ps, 0, early_ps))
    return read_wrdata(str(late)), read_wrdata(str(early))


@pytest.mark.parametrize("late_ps, early_ps, sens", [(0.5, -0.3, 0.072), (-0.3, 0.5, -0.072)])
def test_skew_sensitivity_keeps_its_sign(tmp_path, late_ps, early_ps, sens):
    # Q centres moved by late_ps and early_ps for a clock skew of +-2 ps: (late - early) * 0.36 deg / 4 ps
    pos, neg, slope = sensitivity(*skew_records(tmp_path, late_ps, early_ps), 1.2, 1e9, 2, 2.0)
    assert pos == pytest.approx(late_ps * 0.36, abs=0.005)
    assert neg == pytest.approx(early_ps * 0.36, abs=0.005)
    assert slope == pytest.approx(sens, abs=0.002)


def test_skew_cli_prints_the_allowance(tmp_path, measure_cli):
    skew_records(tmp_path, 1.0, -1.0)
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"}
    code, figs, out = measure_cli("lo_skew.py", "--skew-ps", "2", env=env)
    assert code == 0, out
    assert figs["skew_sens_deg_per_ps"][0] == pytest.approx(0.18, abs=0.002)
    assert figs["skew_allow_ps"][0] == pytest.approx(0.26 / 0.18, rel=0.02)


def test_skew_missing_record_fails(tmp_path, measure_cli):
    skew_records(tmp_path, 1.0, -1.0)
    (tmp_path / "lo_early.dat").unlink()
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"}
    code, figs, out = measure_cli("lo_skew.py", "--skew-ps", "2", env=env)
    assert code != 0 and not figs


def test_skew_short_record_fails(tmp_path):
    late, _ = skew_records(tmp_path, 0.0, 0.0)
    synth.lo_record(str(tmp_path / "short.dat"), widths_ps=(240, 240, 240, 240), periods=2)
    with pytest.raises(MeasureError, match="periods"):
        sensitivity(late, read_wrdata(str(tmp_path / "short.dat")), 1.2, 1e9, 2, 2.0)
