"""measure/startup.py on supply ramps with known settling, including a bias that never starts."""

import pytest

import synth
from records import MeasureError, read_wrdata
from startup import measure, windows_of

WINDOWS = windows_of(["ib=30e-6:50e-6", "vcm=0.25:0.35"])


def t_start(tmp_path, quantities, t_vdd_us=1.0, windows=WINDOWS):
    rec, ref = tmp_path / "startup.dat", tmp_path / "startup_ref.dat"
    synth.startup_record(str(rec), str(ref), t_vdd_us=t_vdd_us, quantities=quantities)
    return measure(read_wrdata(str(rec)), read_wrdata(str(ref), min_rows=1), windows)


def test_settling_before_vdd_reads_zero(tmp_path):
    assert t_start(tmp_path, {"ib": (40e-6, 0.5, "step"), "vcm": (0.3, 0.8, "step")}) == 0.0


def test_late_entry_counts_from_vdd_settled(tmp_path):
    # VDD reaches 99 % at 0.99 us; ib enters its band at 5 us
    assert t_start(tmp_path, {"ib": (40e-6, 5.0, "step"), "vcm": (0.3, 0.8, "step")}) == pytest.approx(4.01, abs=0.02)


@pytest.mark.parametrize("entries", [(3.0, 6.0), (6.0, 3.0)])
def test_latest_quantity_in_either_order(tmp_path, entries):
    q = {"ib": (40e-6, entries[0], "step"), "vcm": (0.3, entries[1], "step")}
    assert t_start(tmp_path, q) == pytest.approx(6.0 - 0.99, abs=0.02)


def test_overshoot_counts_the_last_entry(tmp_path):
    q = {"ib": (40e-6, 7.0, "overshoot"), "vcm": (0.3, 0.5, "step")}
    assert t_start(tmp_path, q) == pytest.approx(7.0 - 0.99, abs=0.02)


def test_dead_bias_fails(tmp_path):
    # the zero-current state: the record ends at 0, far outside the healthy value's band
    with pytest.raises(MeasureError, match="ib ends"):
        t_start(tmp_path, {"ib": (40e-6, 1.0, "dead"), "vcm": (0.3, 0.5, "step")})


def test_dead_operating_point_fails_on_its_window(tmp_path):
    # the operating point itself found the dead state: 1 nA is outside the absolute window
    with pytest.raises(MeasureError, match="outside its window"):
        t_start(tmp_path, {"ib": (1e-9, 1.0, "step"), "vcm": (0.3, 0.5, "step")})


def test_quantity_without_window_fails(tmp_path):
    with pytest.raises(MeasureError, match="no absolute window"):
        t_start(tmp_path, {"ib": (40e-6, 1.0, "step"), "cm_i": (0.3, 0.5, "step")})


@pytest.mark.parametrize("text", ["ib", "ib=1:", "ib=5:1", "ib=a:b"])
def test_bad_window_text_fails(text):
    with pytest.raises(MeasureError):
        windows_of([text])


def test_cli(tmp_path, measure_cli):
    synth.startup_record(str(tmp_path / "startup.dat"), str(tmp_path / "startup_ref.dat"),
                         quantities={"ib": (40e-6, 2.0, "step"), "vcm": (0.3, 0.5, "step")})
    code, figs, out = measure_cli("startup.py", "--window", "ib=30e-6:50e-6", "--window", "vcm=0.25:0.35",
                                  env={"SIGNOFF_DIR": str(tmp_path)})
    assert code == 0, out
    assert figs["t_start_us"][0] == pytest.approx(1.01, abs=0.02)
    code, figs, out = measure_cli("startup.py", env={"SIGNOFF_DIR": str(tmp_path)})
    assert code == 2 and not figs
