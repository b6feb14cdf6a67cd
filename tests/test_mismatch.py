import numpy as np
import pytest

from meas.mismatch import sample_figures, summary
from meas.waveform import MeasurementError


def write_samples(folder, values):
    for k, (f, duty) in enumerate(values):
        run = folder / "spec" / "osc_mc" / "tt" / f"sample{k}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"f_mhz = {f}\nduty_pct = {duty}\n")


def test_sigma_and_interval_of_a_known_set(tmp_path):
    values = [(3.0 * (1 + 0.01 * x), 50.0 + x) for x in (-1.5, -0.5, 0.5, 1.5)]
    write_samples(tmp_path, values)
    figures = summary(sample_figures(tmp_path))
    expected = 100 * np.std([v[0] for v in values], ddof=1) / 3.0
    assert figures["samples"] == 4
    assert figures["fsigma_pct"] == pytest.approx(expected, rel=1e-6)
    assert figures["fsigma_low_pct"] < figures["fsigma_pct"] < figures["fsigma_high_pct"]
    assert figures["duty_3sigma_high_pct"] - figures["duty_mean_pct"] == pytest.approx(
        3 * np.std([v[1] for v in values], ddof=1))
    assert figures["duty_ok"] == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_duty_extremes_in_either_order(tmp_path, order):
    write_samples(tmp_path, [(3.0, 49.0), (3.01, 50.0), (3.02, 51.5)][::order])
    figures = summary(sample_figures(tmp_path))
    assert figures["duty_min_pct"] == 49.0
    assert figures["duty_max_pct"] == 51.5


def test_no_runs_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no post.log"):
        sample_figures(tmp_path)


def test_garbled_figure_fails(tmp_path):
    run = tmp_path / "spec" / "osc_mc" / "tt" / "s0"
    run.mkdir(parents=True)
    (run / "post.log").write_text("f_mhz = 3.0x\n")
    with pytest.raises(MeasurementError, match="unreadable"):
        sample_figures(tmp_path)
