import importlib.util
from pathlib import Path

import numpy as np
import pytest

from meas.waveform import MeasurementError, read_wrdata
from model import figures

CASES = Path(__file__).resolve().parent / "cases"
spec = importlib.util.spec_from_file_location("model_waveforms", CASES / "model_waveforms.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

VDD = cases.VDD


def through_file(tmp_path, name, t, columns):
    cases.write(tmp_path / name, t, columns)
    t, columns = read_wrdata(tmp_path / name)
    return t, {key.lower(): value for key, value in columns.items()}


@pytest.fixture
def ramp_run(tmp_path):
    t, columns, windows, t_force = cases.ramp_case()
    t, columns = through_file(tmp_path, "model_ramp_hi.dat", t, columns)
    return t, columns, windows, t_force


def measure(ramp_run):
    t, columns, windows, t_force = ramp_run
    vth = figures.thresholds(t, columns, VDD, windows, "case")
    return figures.ramp_figures(t, columns, VDD, 0.0, t_force, vth, "case")


# RAMP BENCH

def test_thresholds(ramp_run):
    t, columns, windows, _ = ramp_run
    found = figures.thresholds(t, columns, VDD, windows, "case")
    for ramp in "ab":
        assert found[ramp] == pytest.approx(cases.RAMP[ramp]["vth"], abs=1e-6)


def test_ramp_figures(ramp_run):
    found = measure(ramp_run)
    assert found["vrefc"] == pytest.approx(cases.VREFC, rel=1e-9)
    for ramp in "ab":
        known = cases.RAMP[ramp]
        assert found[ramp]["ichg"] == pytest.approx(known["ichg"], rel=1e-6)
        assert found[ramp]["ceff"] == pytest.approx(known["ceff"], rel=1e-4)
        assert found[ramp]["v0"] == pytest.approx(known["v0"], abs=2e-6)
        assert found[ramp]["td"] == pytest.approx(known["td"], abs=2e-12)
        assert found[ramp]["release_to_out"] == pytest.approx(cases.half_period(ramp), abs=2e-12)
        assert found[ramp]["tfall"] == pytest.approx(cases.TFALL, abs=2e-12)
        assert found[ramp]["out_rise"] == pytest.approx(cases.OUT_RISE, rel=1e-6)
        assert found[ramp]["out_fall"] == pytest.approx(cases.OUT_FALL, rel=1e-6)
        assert found[ramp]["count"] == cases.HALF_PERIODS // 2 - 1


def test_start_voltage_below_ground():
    t = np.linspace(0, 100e-9, 1001)
    v = -1.5e-3 + 2.7e6 * t
    assert figures.start_voltage(t, v, 0.0) == pytest.approx(-1.5e-3, abs=1e-9)


def test_falling_ramp_fails():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasurementError, match="does not rise"):
        figures.start_voltage(t, 0.4 - 2.7e6 * t, 0.0)


def test_missing_current_column(ramp_run):
    t, columns, windows, t_force = ramp_run
    del columns["i(vit)"]
    with pytest.raises(MeasurementError, match="no column i\\(vit\\)"):
        figures.ramp_figures(t, columns, VDD, 0.0, t_force, {"a": 0.0, "b": 0.0}, "case")


def test_trip_point_out_of_reach(ramp_run):
    t, columns, _, t_force = ramp_run
    with pytest.raises(MeasurementError, match="never reaches"):
        figures.ramp_figures(t, columns, VDD, 0.0, t_force, {"a": 0.5, "b": 0.5}, "case")


def test_too_few_half_periods(ramp_run):
    t, columns, windows, t_force = ramp_run
    vth = figures.thresholds(t, columns, VDD, windows, "case")
    with pytest.raises(MeasurementError, match="2 whole periods between"):
        figures.ramp_figures(t, columns, VDD, 0.0, t_force, vth, "case", minimum=3)


def test_no_trip_in_sweep(ramp_run):
    t, columns, windows, _ = ramp_run
    columns["v(out)"] = np.zeros_like(t)
    with pytest.raises(MeasurementError, match="0 OUT rises"):
        figures.thresholds(t, columns, VDD, windows, "case")


def test_trip_that_does_not_hold(ramp_run):
    t, columns, windows, _ = ramp_run
    start, stop = windows["a"]
    columns["v(out)"] = np.where(t > stop - 100e-9, 0.0, columns["v(out)"])
    with pytest.raises(MeasurementError, match="falls again"):
        figures.thresholds(t, columns, VDD, windows, "case")


def test_second_trip(ramp_run):
    t, columns, windows, _ = ramp_run
    start, stop = windows["a"]
    columns["v(out)"] = np.where((t > stop - 100e-9) & (t < stop - 50e-9), 0.0, columns["v(out)"])
    with pytest.raises(MeasurementError, match="2 OUT rises"):
        figures.thresholds(t, columns, VDD, windows, "case")


def test_garbled_file(tmp_path, ramp_run):
    t, columns, _, _ = ramp_run
    short = {name: value[:50] for name, value in columns.items()}
    cases.write(tmp_path / "garbled.dat", t[:50], short)
    text = (tmp_path / "garbled.dat").read_text().splitlines()
    text[20] = text[20].replace("e-", "x-", 1)
    (tmp_path / "garbled.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasurementError, match="not numeric"):
        read_wrdata(tmp_path / "garbled.dat")


# FLIP-FLOP BENCH

def test_toggle_delays(tmp_path):
    t, columns = through_file(tmp_path, "model_tff_hi.dat", *cases.tff_case())
    found = figures.toggle_delays(t, columns, VDD, "case")
    assert found["trel_a"] == pytest.approx(cases.TREL["a"], abs=1e-13)
    assert found["trel_b"] == pytest.approx(cases.TREL["b"], abs=1e-13)
    assert found["t_modei"] == pytest.approx(cases.T_MODEI, abs=1e-13)


def test_modei_before_its_pulse(tmp_path):
    t, columns = through_file(tmp_path, "model_tff_hi.dat", *cases.tff_case(modei_early=True))
    with pytest.raises(MeasurementError, match="before OUT's third fall"):
        figures.toggle_delays(t, columns, VDD, "case")


def test_missing_pulse(tmp_path):
    t, columns = cases.tff_case()
    columns["v(out)"] = np.where(t < 500e-9, columns["v(out)"], 0.0)
    with pytest.raises(MeasurementError, match="expected three"):
        figures.toggle_delays(t, columns, VDD, "case")
