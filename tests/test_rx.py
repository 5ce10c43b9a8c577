"""measure/rx.py on synthetic receiver records with known answers."""

import math

import pytest

import synth
from records import MeasureError, read_wrdata
from rx import measure


F_BELOW = synth.F_LO - synth.F_IF        # the tone 10 MHz below the LO


def figures(tmp_path, f_rf=synth.F_RF, **kw):
    path = tmp_path / "rx.dat"
    synth.rx_record(str(path), f_rf=f_rf, **kw)
    return measure(read_wrdata(str(path)), f_rf, synth.F_LO, 100e-9, 200e-9, 1e-12)


def test_known_gain_from_available_voltage(tmp_path):
    f = figures(tmp_path, gain_db=18.0)
    # gain is from the available voltage (half the EMF): a factor of 2 would read 12 or 24 dB
    assert f["gain_db"] == pytest.approx(18.0, abs=0.01)
    assert f["gain_imb_db"] == pytest.approx(0.0, abs=0.005)
    assert f["phase_imb_deg"] == pytest.approx(0.0, abs=0.02)


@pytest.mark.parametrize("q_gain, imb", [(19.8, 0.2), (20.2, 0.2), (20.5, 0.5)])
def test_gain_imbalance_both_signs(tmp_path, q_gain, imb):
    f = figures(tmp_path, gain_db=20.0, q_gain_db=q_gain)
    assert f["gain_imb_db"] == pytest.approx(imb, abs=0.005)


@pytest.mark.parametrize("f_rf", [synth.F_RF, F_BELOW])
@pytest.mark.parametrize("lag, err", [(91.0, 1.0), (89.0, 1.0), (92.5, 2.5)])
def test_phase_imbalance_both_signs(tmp_path, f_rf, lag, err):
    f = figures(tmp_path, f_rf=f_rf, q_lag_deg=lag)
    assert f["phase_imb_deg"] == pytest.approx(err, abs=0.02)


def test_tone_below_the_lo_expects_q_leading(tmp_path):
    # below the LO the mixer gives Q leading I in time: that is quadrature, not 180 deg of error
    f = figures(tmp_path, f_rf=F_BELOW, q_lag_deg=90.0)
    assert f["phase_imb_deg"] == pytest.approx(0.0, abs=0.02)
    assert f["sideband_db"] > 60
    swapped = figures(tmp_path, f_rf=F_BELOW, q_lag_deg=-90.0)
    assert swapped["phase_imb_deg"] == pytest.approx(180.0, abs=0.02)
    assert swapped["sideband_db"] < -60


def test_zero_if_fails(tmp_path):
    path = tmp_path / "rx.dat"
    synth.rx_record(str(path))
    with pytest.raises(MeasureError, match="zero IF"):
        measure(read_wrdata(str(path)), synth.F_LO, synth.F_LO, 100e-9, 200e-9, 1e-12)


@pytest.mark.parametrize("f_rf", [synth.F_RF, F_BELOW])
def test_sideband_sign_follows_quadrature(tmp_path, f_rf):
    lagging = figures(tmp_path, f_rf=f_rf, q_lag_deg=89.0)     # the IF's own sense: wanted sideband
    leading = figures(tmp_path, f_rf=f_rf, q_lag_deg=-89.0)    # a swapped pair: the image
    expected = 20 * math.log10(1 / math.tan(math.radians(0.5)))   # |1 + e^(j1deg)| / |1 - e^(j1deg)|
    assert lagging["sideband_db"] == pytest.approx(expected, abs=0.05)
    assert leading["sideband_db"] == pytest.approx(-expected, abs=0.05)


@pytest.mark.parametrize("zin, s11", [(150.0, 20 * math.log10(0.2)), (100.0 / 1.5, 20 * math.log10(0.2)),
                                      (100.0 + 50j, 20 * math.log10(abs(50j / (200 + 50j))))])
def test_s11_from_waves(tmp_path, zin, s11):
    assert figures(tmp_path, zin=zin)["s11_db"] == pytest.approx(s11, abs=0.01)


def test_s11_catches_a_reversed_port_current(tmp_path):
    # a current probe the wrong way round turns S11 = 0.2 into 1 / 0.2 = +14 dB
    assert figures(tmp_path, zin=150.0, iport_sign=-1.0)["s11_db"] == pytest.approx(13.98, abs=0.01)


def test_power_and_its_sign(tmp_path):
    assert figures(tmp_path, p_vdd=0.0175)["power_mw"] == pytest.approx(17.5 + 3.3e-4, abs=1e-3)
    with pytest.raises(MeasureError, match="wrong sign"):
        figures(tmp_path, p_vdd=-0.0175)


def test_unsettled_amplitude_fails(tmp_path):
    with pytest.raises(MeasureError, match="unsettled"):
        figures(tmp_path, i_ramp_db=0.3)       # 0.1 dB between the two IF periods


def test_slow_amplitude_drift_within_limit_passes(tmp_path):
    figures(tmp_path, i_ramp_db=0.06)          # 0.02 dB between the periods


def test_dc_drift_fails(tmp_path):
    with pytest.raises(MeasureError, match="mean of outip"):
        figures(tmp_path, dc_drift=6e-3)       # 2 mV between the two periods


def test_truncated_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="truncated"):
        figures(tmp_path, t_end=250e-9)        # stopped before settling and window: the window is not whole


def test_cli_prints_every_figure(tmp_path, measure_cli):
    synth.rx_record(str(tmp_path / "rx.dat"))
    code, figs, out = measure_cli("rx.py", env={"SIGNOFF_DIR": str(tmp_path)})
    assert code == 0, out
    assert set(figs) == {"gain_db", "s11_db", "sideband_db", "gain_imb_db", "phase_imb_deg", "power_mw"}
    assert figs["gain_db"][0] == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("case, says", [("rx_garbled.dat", "not a number"), ("rx_cut_row.dat", "truncated"),
                                        ("rx_no_header.dat", "wr_vecnames"), ("rx_nan.dat", "not finite"),
                                        ("rx_backwards.dat", "backwards"), ("rx_empty.dat", "empty")])
def test_bad_records_fail_with_no_figure(measure_cli, case, says):
    import os
    path = os.path.join(os.path.dirname(__file__), "cases", case)
    assert os.path.isfile(path), f"missing case {case}: run tests/cases/make_cases.py"
    code, figs, out = measure_cli("rx.py", "--file", path)
    assert code == 2 and not figs, out
    assert says in out


def test_missing_vector_fails(tmp_path, measure_cli):
    path = tmp_path / "rx.dat"
    synth.rx_record(str(path), step=20e-12)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(ln.split()[:-2]) for ln in lines) + "\n")   # vddio, ivddio gone
    code, figs, out = measure_cli("rx.py", "--file", str(path))
    assert code == 2 and not figs and "no vector named vddio" in out, out


def test_missing_record_fails(tmp_path, measure_cli):
    code, figs, out = measure_cli("rx.py", env={"SIGNOFF_DIR": str(tmp_path)})
    assert code == 2 and not figs and "missing" in out
