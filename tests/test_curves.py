import pytest

from meas.curves import deviations, drift_limits, sweep
from meas.waveform import MeasurementError


def write_point(folder, vdd, temp, post):
    run = folder / "spec" / "osc" / f"tt_temp_{temp}_vdd_{vdd}"
    run.mkdir(parents=True)
    (run / "run.sp").write_text(f"title\n.temp {temp}\n.param vdd=1.2\n.param vdd={vdd}\n")
    (run / "run.log").write_text(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000\n" * 2)
    (run / "post.log").write_text(post)


def write_grid(folder, skip=()):
    for vdd in (1.1, 1.2, 1.3):
        for temp in (-20, 27, 85):
            if (vdd, temp) not in skip:
                f_hi = 3.0 * (1 + 0.01 * (vdd - 1.2) + 1e-4 * (temp - 27))
                write_point(folder, vdd, temp, f"f_hi_mhz = {f_hi}\nf_lo_mhz = {f_hi / 4}\n")


def test_grid_and_deviations(tmp_path):
    write_grid(tmp_path)
    points, missing = sweep(tmp_path)
    assert len(points) == 9 and not missing
    assert points[(1.3, 27.0)][0] == pytest.approx(3.003)
    change = deviations(points, (1.2, 27.0))
    assert change[(1.2, 85.0)][0] == pytest.approx(0.58)
    assert change[(1.2, 85.0)][1] == pytest.approx(0.58)
    assert change[(1.2, 27.0)] == (0.0, 0.0)


def test_incomplete_grid_fails(tmp_path):
    write_grid(tmp_path, skip=[(1.1, 85)])
    with pytest.raises(MeasurementError, match="do not fill a grid"):
        sweep(tmp_path)


def test_point_without_a_frequency_is_missing(tmp_path):
    write_grid(tmp_path, skip=[(1.1, 85)])
    write_point(tmp_path, 1.1, 85, "f_hi_mhz = 3.0\n")
    points, missing = sweep(tmp_path)
    assert len(points) == 8
    assert missing == {(1.1, 85.0): "no f_hi_mhz and f_lo_mhz in post.log"}


def test_stopped_run_is_missing_with_its_time(tmp_path):
    write_grid(tmp_path, skip=[(1.2, 85)])
    write_point(tmp_path, 1.2, 85, "")
    run = tmp_path / "spec" / "osc" / "tt_temp_85_vdd_1.2"
    (run / "post.log").unlink()
    with open(run / "run.log", "a") as log:
        log.write("doAnalyses: TRAN:  Timestep too small; time = 7.71271e-06, timestep = 1.25e-21\n")
    _, missing = sweep(tmp_path)
    assert missing == {(1.2, 85.0): "ngspice stopped at 7.71 us, timestep too small"}


def test_unread_temperature_fails(tmp_path):
    write_grid(tmp_path)
    (tmp_path / "spec" / "osc" / "tt_temp_27_vdd_1.2" / "run.log").write_text("")
    with pytest.raises(MeasurementError, match="temperature"):
        sweep(tmp_path)


def test_missing_reference_fails(tmp_path):
    write_grid(tmp_path)
    with pytest.raises(MeasurementError, match="no point"):
        deviations(sweep(tmp_path)[0], (1.2, 25.0))


def test_limits_give_typical_point_and_bands():
    reference, bands = drift_limits()
    assert reference == (1.2, 27)
    assert bands == (3, 3)
