import numpy as np
import pytest

from meas import __main__ as benches
from meas.waveform import MeasurementError

VDD = 1.2
F_HI = 3.072e6
F_LO = 768e3
EN_RISE = 0.2e-6
MODE_FALL = 7.5e-6
T_END = 15e-6


def drift_file(path, hi_pct, lo_pct):
    """A drift point: CLK at F_HI scaled by hi_pct until MODE falls, then at F_LO scaled by lo_pct."""
    edges = []
    t = EN_RISE + 0.15e-6
    while t < T_END:
        period = (1 / (F_HI * (1 + hi_pct / 100)) if t < MODE_FALL
                  else 1 / (F_LO * (1 + lo_pct / 100)))
        edges += [t, t + period / 2]
        t += period
    corners = [(0.0, 0.0)]
    for k, edge in enumerate(edges):
        low, high = (0.0, VDD) if k % 2 == 0 else (VDD, 0.0)
        corners += [(edge - 0.5e-9, low), (edge + 0.5e-9, high)]
    corners.append((T_END, corners[-1][1]))
    wave = np.array([c for c in corners if c[0] <= T_END])
    times = np.unique(np.concatenate([wave[:, 0], np.arange(0, T_END, 20e-9), [T_END]]))
    clk = np.interp(times, wave[:, 0], wave[:, 1])
    en = np.interp(times, [0, EN_RISE, EN_RISE + 1e-9, T_END], [0, 0, VDD, VDD])
    mode = np.interp(times, [0, MODE_FALL, MODE_FALL + 1e-9, T_END], [VDD, VDD, 0, 0])
    rows = ["time v(CLK) v(xh.en) v(xh.mode)"]
    rows += [f"{a:.12e} {b:.6e} {c:.6e} {d:.6e}" for a, b, c, d in zip(times, clk, en, mode)]
    path.write_text("\n".join(rows) + "\n")


def run_drift(tmp_path, capsys, points):
    drift_file(tmp_path / "drift_1v20_27c.dat", 0.0, 0.0)
    for name, (hi_pct, lo_pct) in zip(benches.DRIFT_POINTS, points):
        drift_file(tmp_path / f"drift_{name}.dat", hi_pct, lo_pct)
    benches.drift(tmp_path)
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


@pytest.mark.parametrize("points", [
    [(1.0, -3.5), (-2.5, 1.0), (0.5, 0.0), (2.0, 0.2)],
    [(2.0, 0.2), (0.5, 0.0), (-2.5, 1.0), (1.0, -3.5)],
])
def test_drift_takes_the_worst_point_in_either_order(tmp_path, capsys, points):
    figures = run_drift(tmp_path, capsys, points)
    assert figures["hi_pct"] == pytest.approx(2.5, abs=0.05)
    assert figures["lo_pct"] == pytest.approx(3.5, abs=0.1)


def test_drift_keeps_the_sign_of_each_point(tmp_path, capsys):
    figures = run_drift(tmp_path, capsys, [(1.0, -3.5), (-2.5, 1.0), (0.5, 0.0), (2.0, 0.2)])
    assert figures["dev_hi_1v10_m20c_pct"] == pytest.approx(1.0, abs=0.05)
    assert figures["dev_hi_1v10_85c_pct"] == pytest.approx(-2.5, abs=0.05)
    assert figures["dev_lo_1v10_m20c_pct"] == pytest.approx(-3.5, abs=0.1)


def test_drift_missing_point_fails(tmp_path, capsys):
    drift_file(tmp_path / "drift_1v20_27c.dat", 0.0, 0.0)
    with pytest.raises(MeasurementError, match="not found"):
        benches.drift(tmp_path)


def test_main_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        benches.main(["meas", "osc"])


# STARTUP_RAMP

RAMP_END = 10e-6
RAMP_T_END = 20e-6


def ramp_file(path, frequency, top=VDD):
    """A supply ramp to top over 10 us with EN rising to VDD beside it, and CLK at frequency from
    12 us on (frequency 0 leaves CLK low)."""
    times = np.arange(0, RAMP_T_END, 5e-9)
    supply = np.clip(times / RAMP_END, 0, 1) * top
    enable = np.clip(times / RAMP_END, 0, 1) * VDD
    clk = np.zeros_like(times)
    if frequency:
        running = times >= 12e-6
        clk[running] = np.where(((times[running] - 12e-6) * frequency) % 1 < 0.5, VDD, 0.0)
    rows = ["time v(CLK) v(xh.en) v(xh.mode) v(VSUP)"]
    rows += [f"{a:.12e} {b:.6e} {c:.6e} {c:.6e} {d:.6e}"
             for a, b, c, d in zip(times, clk, enable, supply)]
    path.write_text("\n".join(rows) + "\n")


def run_startup_ramp(tmp_path, capsys):
    benches.startup_ramp(tmp_path)
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_startup_ramp_running_in_both_modes(tmp_path, capsys):
    ramp_file(tmp_path / "startup_ramp_hi.dat", F_HI)
    ramp_file(tmp_path / "startup_ramp_lo.dat", F_LO)
    figures = run_startup_ramp(tmp_path, capsys)
    assert figures["osc_ok"] == 1
    assert figures["f_hi_mhz"] == pytest.approx(3.072, rel=0.01)
    assert figures["f_lo_mhz"] == pytest.approx(0.768, rel=0.01)
    assert figures["first_edge_hi_us"] == pytest.approx(2.1, abs=0.05)


@pytest.mark.parametrize("stopped", ["hi", "lo"])
def test_startup_ramp_one_stopped_mode_fails_the_row(tmp_path, capsys, stopped):
    for mode, frequency in (("hi", F_HI), ("lo", F_LO)):
        ramp_file(tmp_path / f"startup_ramp_{mode}.dat", 0 if mode == stopped else frequency)
    figures = run_startup_ramp(tmp_path, capsys)
    assert figures["osc_ok"] == 0
    assert figures[f"osc_{stopped}_ok"] == 0
    assert f"f_{stopped}_mhz" not in figures


def test_startup_ramp_missing_mode_fails(tmp_path, capsys):
    ramp_file(tmp_path / "startup_ramp_hi.dat", F_HI)
    with pytest.raises(MeasurementError, match="not found"):
        benches.startup_ramp(tmp_path)


def test_startup_ramp_low_supply_fails(tmp_path, capsys):
    ramp_file(tmp_path / "startup_ramp_hi.dat", F_HI, top=0.9 * VDD)
    ramp_file(tmp_path / "startup_ramp_lo.dat", F_LO)
    with pytest.raises(MeasurementError, match="never reaches 99"):
        benches.startup_ramp(tmp_path)
