"""measure/selftest.py on synthetic self-test records with known answers."""

import pytest

import synth
from records import MeasureError, read_wrdata
from selftest import INPUTS, measure

ERRORS = (0.4, -1.1, 0.2, 0.9, -0.3, 1.6, -0.7, 0.1)


def run(tmp_path, **kw):
    path = tmp_path / "selftest.dat"
    synth.selftest_record(str(path), **kw)
    return measure(read_wrdata(str(path)))


def test_known_readings_errors_and_cycles(tmp_path):
    steps, done_cycle, worst = run(tmp_path, errors_mv=ERRORS, settle=3)
    assert [step[0] for step in steps] == list(INPUTS)
    for (name, cycle, reading, error), expected, k in zip(steps, ERRORS, range(8)):
        assert error == pytest.approx(expected, abs=1e-6)
        assert reading == pytest.approx(synth.SELFTEST_NODES[name] + expected * 1e-3, abs=1e-9)
        # strobe k ends 1 + settle + (settle + 1)(k + 1) cycles after the edge that takes start
        assert cycle == 1 + 3 + 4 * (k + 1)
    assert done_cycle == 1 + 3 + 4 * 8 + 2
    assert worst == pytest.approx(1.6, abs=1e-6)


@pytest.mark.parametrize("errors, worst", [((0.5, -2.5, 2.0, 0, 0, 0, 0, 0), -2.5),
                                           ((0.5, 2.5, -2.0, 0, 0, 0, 0, 0), 2.5),
                                           ((0, 0, 0, 0, 0, 0, -2.0, 2.5), 2.5),
                                           ((0, 0, 0, 0, 0, 0, 2.0, -2.5), -2.5)])
def test_worst_error_keeps_its_sign_in_both_orders(tmp_path, errors, worst):
    assert run(tmp_path, errors_mv=errors)[2] == pytest.approx(worst, abs=1e-6)


def test_missing_strobe_fails(tmp_path):
    with pytest.raises(MeasureError, match="7 strobes"):
        run(tmp_path, drop_strobe=4)


def test_selects_out_of_order_fail(tmp_path):
    with pytest.raises(MeasureError, match="sel3 is high .* where sel2 is expected"):
        run(tmp_path, order=(0, 1, 3, 2, 4, 5, 6, 7))


def test_missing_select_fails(tmp_path):
    # sel5 never rises: the sixth step selects nothing
    with pytest.raises(MeasureError, match="no select is high .* sel5 expected"):
        run(tmp_path, order=(0, 1, 2, 3, 4, None, 6, 7))


def test_two_selects_high_fail(tmp_path):
    with pytest.raises(MeasureError, match="not one-hot .* sel3, sel6 are high"):
        run(tmp_path, extra_select=(3, 6))


def test_select_pulse_between_strobes_fails(tmp_path):
    # sel6 high for 50 ns in the middle of the second step's settling, no strobe near it
    with pytest.raises(MeasureError, match="not one-hot .* 50 ns: sel1, sel6 are high"):
        run(tmp_path, extra_pulse=(6, 1.1e-6, 1.15e-6))


def test_missing_done_fails(tmp_path):
    with pytest.raises(MeasureError, match="done never rises"):
        run(tmp_path, done=False)


@pytest.mark.parametrize("t_end, says", [(1.5e-6, "2 strobes on record"), (1.25e-6, "still high"),
                                         (3.8e-6, "done never rises")])
def test_truncated_record_fails(tmp_path, t_end, says):
    # the record ends after two strobes, inside the second, and before done
    with pytest.raises(MeasureError, match=says):
        run(tmp_path, t_end=t_end)


def test_cli_prints_every_figure(tmp_path, measure_cli):
    synth.selftest_record(str(tmp_path / "selftest.dat"), errors_mv=ERRORS)
    code, figs, out = measure_cli("selftest.py", env={"SIGNOFF_DIR": str(tmp_path)})
    assert code == 0, out
    assert figs["strobes"] == [8]
    assert figs["err_mv"][0] == pytest.approx(1.6, abs=1e-4)
    assert figs["err_outip_mv"][0] == pytest.approx(0.4, abs=1e-4)
    assert figs["read_vbias_v"][0] == pytest.approx(0.744 + 0.1e-3, abs=1e-6)
    assert {f"err_{name}_mv" for name in INPUTS} <= set(figs)


def test_garbled_record_fails_with_no_figure(tmp_path, measure_cli):
    path = tmp_path / "selftest.dat"
    synth.selftest_record(str(path))
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e-", "e#", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figs, out = measure_cli("selftest.py", "--file", str(path))
    assert code == 2 and not figs and "not a number" in out, out


def test_cut_row_fails_with_no_figure(tmp_path, measure_cli):
    path = tmp_path / "selftest.dat"
    synth.selftest_record(str(path))
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    code, figs, out = measure_cli("selftest.py", "--file", str(path))
    assert code == 2 and not figs and "truncated" in out, out


def test_missing_record_fails(tmp_path, measure_cli):
    code, figs, out = measure_cli("selftest.py", env={"SIGNOFF_DIR": str(tmp_path)})
    assert code == 2 and not figs and "missing" in out
