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


def edge_file(path, edges, t_end, en_steps, mode_steps, extra=()):
    """CLK toggling at the given edge times (first edge rising), EN and MODE as step lists.

    extra holds (name, levels, times) for further step columns, such as READY and MODEI.
    """
    def steps(levels, times):
        corners = [(0.0, levels[0])]
        for k, when in enumerate(times):
            corners += [(when, levels[k % 2]), (when + 1e-9, levels[(k + 1) % 2])]
        corners.append((t_end, corners[-1][1]))
        return np.array(corners)

    clk_wave = steps((0.0, VDD), edges)
    en_wave = steps((0.0, VDD), en_steps)
    mode_wave = steps(mode_steps[0], mode_steps[1])
    # rounded to the printed resolution, so that no two rows print the same time
    times = np.unique(np.round(np.concatenate([clk_wave[:, 0], clk_wave[:, 0] + 1e-9,
                                               np.arange(0, t_end, 20e-9), [t_end]]), 16))
    times = times[times <= t_end]
    waves = [clk_wave, en_wave, mode_wave] + [steps(levels, when) for _, levels, when in extra]
    columns = [np.interp(times, w[:, 0], w[:, 1]) for w in waves]
    rows = [" ".join(["time v(CLK) v(xh.en) v(xh.mode)"] + [name for name, _, _ in extra])]
    rows += [" ".join(f"{value:.6e}" if k else f"{value:.12e}" for k, value in enumerate(row))
             for row in zip(times, *columns)]
    path.write_text("\n".join(rows) + "\n")


def clock_edges(start, stop, period, duty=0.5):
    edges = []
    t = start
    while t + period <= stop:
        edges += [t, t + duty * period]
        t += period
    return edges


MODE_STEPS = [4e-6, 5.31e-6, 6.73e-6, 8.12e-6, 9.5e-6, 45e-6]
MODECHG_END = 67e-6
MODEI_DELAY = 20e-9


def modechg_edges(short_at, short_high):
    """Performance and voice-detect clocks between the mode steps, one pulse of 70 ns planted."""
    bounds = MODE_STEPS + [MODECHG_END]
    edges = []
    t = 0.3e-6
    for k, stop in enumerate(bounds):
        period = 1 / F_HI if k % 2 == 0 else 1 / F_LO
        while t < stop:
            edges += [t, t + period / 2]
            t += period
    edges = [edge for edge in edges if edge < MODECHG_END - 10e-9]
    k = int(np.searchsorted(edges, short_at))
    if (k % 2 == 0) != short_high:
        k += 1
    shift = edges[k] + 70e-9 - edges[k + 1]
    edges[k + 1:] = [edge + shift for edge in edges[k + 1:]]
    return [edge for edge in edges if edge < MODECHG_END - 10e-9]


def ready_columns(edges, rise_edge=20, fall_edge=3):
    """MODEI as MODE a little later, and READY rising and falling just after the given edges."""
    modei_steps = [step + MODEI_DELAY for step in MODE_STEPS]
    rises = np.array(edges[0::2])
    rise = rises[rises > modei_steps[-2]][rise_edge - 1] + 2e-9
    fall = rises[rises > modei_steps[-1]][fall_edge - 1] + 2e-9
    return [("v(READY)", (0.0, VDD), [rise, fall]),
            ("v(xh.xdut.modei)", (VDD, 0.0), modei_steps)]


def run_modechg(tmp_path, capsys, edges, **ready):
    edge_file(tmp_path / "modechg.dat", edges, MODECHG_END, [0.2e-6], ((VDD, 0.0), MODE_STEPS),
              ready_columns(edges, **ready))
    benches.modechg(tmp_path)
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.mark.parametrize("short_high", [True, False])
def test_modechg_finds_a_short_pulse_of_either_level(tmp_path, capsys, short_high):
    figures = run_modechg(tmp_path, capsys, modechg_edges(6.0e-6, short_high))
    assert figures["min_pulse_pct"] == pytest.approx(100 * 70e-9 * F_HI, abs=0.5)
    assert figures["settle_pct"] < 0.1
    assert figures["ready_ok"] == 1


@pytest.mark.parametrize("rise_edge, fall_edge", [(21, 3), (19, 3), (20, 2), (20, 4)])
def test_modechg_ready_one_edge_off(tmp_path, capsys, rise_edge, fall_edge):
    figures = run_modechg(tmp_path, capsys, modechg_edges(6.0e-6, True), rise_edge=rise_edge,
                          fall_edge=fall_edge)
    assert figures["ready_rise_edge"] == rise_edge
    assert figures["ready_fall_edge"] == fall_edge
    assert figures["ready_ok"] == 0


def test_modechg_without_ready_fails(tmp_path):
    edges = modechg_edges(6.0e-6, True)
    edge_file(tmp_path / "modechg.dat", edges, MODECHG_END, [0.2e-6], ((VDD, 0.0), MODE_STEPS))
    with pytest.raises(KeyError):
        benches.modechg(tmp_path)


def test_modechg_wrong_count_of_mode_changes_fails(tmp_path):
    edges = modechg_edges(6.0e-6, True)
    edge_file(tmp_path / "modechg.dat", edges, MODECHG_END,
              [0.2e-6], ((VDD, 0.0), MODE_STEPS[:-1]), ready_columns(edges))
    with pytest.raises(MeasurementError, match="mode changes"):
        benches.modechg(tmp_path)


def disable_files(folder, short_mode):
    """Clocks that stop at the first fall after EN falls, one run ending in a pulse of 60 ns."""
    for mode, period, off, end in (("hi", 1 / F_HI, 5.11e-6, 6.6e-6),
                                   ("lo", 1 / F_LO, 7.4e-6, 9.5e-6)):
        edges = clock_edges(0.4e-6, off + period, period)
        stop = next(k for k in range(1, len(edges), 2) if edges[k] > off)
        edges = edges[:stop + 1]
        if mode == short_mode:
            edges[-1] = edges[-2] + 60e-9
        edge_file(folder / f"disable_{mode}.dat", edges, end, [0.2e-6, off], ((VDD, VDD), []))


@pytest.mark.parametrize("short_mode", ["hi", "lo"])
def test_disable_finds_the_short_pulse_in_either_run(tmp_path, capsys, short_mode):
    disable_files(tmp_path, short_mode)
    benches.disable(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["min_pulse_pct"]) == pytest.approx(100 * 60e-9 * F_HI, abs=0.5)


def test_disable_slow_period_stopped_before_en_falls(tmp_path, capsys):
    """A voice-detect period over 1 us that stops low 0.5 us before EN falls still has whole
    pulses in the window, and the shortest is the performance-mode half period."""
    period = 1.0613e-6
    edges = clock_edges(0.4037e-6, 7.0e-6, period)
    off = edges[-1] + 0.5003e-6
    edge_file(tmp_path / "disable_lo.dat", edges, 9.5e-6, [0.2e-6, off], ((VDD, VDD), []))
    hi = clock_edges(0.4e-6, 5.11e-6 + 1 / F_HI, 1 / F_HI)
    stop = next(k for k in range(1, len(hi), 2) if hi[k] > 5.11e-6)
    edge_file(tmp_path / "disable_hi.dat", hi[:stop + 1], 6.6e-6, [0.2e-6, 5.11e-6],
              ((VDD, VDD), []))
    benches.disable(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["min_pulse_pct"]) == pytest.approx(50, abs=0.5)


def test_disable_missing_run_fails(tmp_path):
    disable_files(tmp_path, "hi")
    (tmp_path / "disable_lo.dat").unlink()
    with pytest.raises(MeasurementError, match="not found"):
        benches.disable(tmp_path)


@pytest.mark.parametrize("duty", [0.45, 0.55])
def test_osc_mc_gives_frequency_and_duty(tmp_path, capsys, duty):
    edges = clock_edges(0.35e-6, 4.9e-6, 1 / F_HI, duty)
    edge_file(tmp_path / "osc_mc.dat", edges, 4.5e-6, [0.05e-6], ((VDD, VDD), []))
    benches.osc_mc(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["f_mhz"]) == pytest.approx(F_HI / 1e6, rel=1e-3)
    assert float(figures["duty_pct"]) == pytest.approx(100 * duty, abs=0.1)


def test_osc_mc_too_short_fails(tmp_path):
    edges = clock_edges(0.35e-6, 4.1e-6, 1 / F_HI)
    edge_file(tmp_path / "osc_mc.dat", edges, 4.1e-6, [0.05e-6], ((VDD, VDD), []))
    with pytest.raises(MeasurementError, match="whole periods"):
        benches.osc_mc(tmp_path)

# STARTUP_RAMP

RAMP_END = 10e-6
RAMP_T_END = 20e-6


def ramp_file(path, frequency, top=VDD, end=RAMP_T_END):
    """A supply ramp to top over 10 us with EN rising to VDD beside it, and CLK at frequency from
    12 us on (frequency 0 leaves CLK low)."""
    times = np.arange(0, end, 5e-9)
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


# STALL

STALL_END = 8e-6
STALL_RELEASE = 2.51e-6


def stall_file(path, clk_points, en_points):
    """A stall run: the forcing holds CLK high from 0.1 us and opens at STALL_RELEASE."""
    times = np.unique(np.concatenate([np.arange(0, STALL_END, 5e-9), [STALL_END]]))
    clk = np.interp(times, *zip(*clk_points))
    en = np.interp(times, *zip(*en_points))
    frc = np.interp(times, [0, 0.1e-6, 0.11e-6, STALL_RELEASE - 5e-9, STALL_RELEASE + 5e-9,
                            STALL_END], [0, 0, 1, 1, 0, 0])
    supply = np.full_like(times, -20e-9)
    rows = ["time v(CLK) v(xh.en) v(xh.mode) v(FRC) i(VSUP)"]
    rows += [f"{a:.12e} {b:.6e} {c:.6e} {VDD:.6e} {d:.6e} {e:.6e}"
             for a, b, c, d, e in zip(times, clk, en, frc, supply)]
    path.write_text("\n".join(rows) + "\n")


EN_ON = [(0, 0), (0.1e-6, 0), (0.101e-6, VDD), (STALL_END, VDD)]
EN_OFF = [(0, 0), (0.1e-6, 0), (0.101e-6, VDD), (2.6e-6, VDD), (2.601e-6, 0), (STALL_END, 0)]
STUCK = [(0, 0), (0.1e-6, 0), (0.11e-6, VDD)]


def stall_files(folder, stuck=True):
    start = STUCK if stuck else [(0, 0), (0.1e-6, 0)]
    # stuck until 3.5 us, then low, and the first new full-swing edge at 3.9 us
    on = start + [(3.5e-6, VDD), (3.501e-6, 0), (3.9e-6, 0), (3.901e-6, VDD), (4.0e-6, VDD),
                  (4.001e-6, 0), (STALL_END, 0)]
    # stuck until EN has been low for 0.4 us, then low for good
    off = start + [(3.0e-6, VDD), (3.001e-6, 0), (STALL_END, 0)]
    stall_file(folder / "stall_on.dat", on, EN_ON)
    stall_file(folder / "stall_off.dat", off, EN_OFF)


def test_stall_counts_from_the_release(tmp_path, capsys):
    stall_files(tmp_path)
    benches.stall(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["stall_recover_us"]) == pytest.approx(3.9 - 2.51, abs=0.01)
    assert float(figures["stall_off_us"]) == pytest.approx(0.4, abs=0.01)
    assert float(figures["stall_off_idd_na"]) == pytest.approx(20, abs=0.1)


def test_stall_not_stuck_at_the_release_fails(tmp_path):
    stall_files(tmp_path, stuck=False)
    with pytest.raises(MeasurementError, match="not stuck high"):
        benches.stall(tmp_path)


def test_stall_without_forcing_column_fails(tmp_path):
    stall_files(tmp_path)
    path = tmp_path / "stall_on.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:4] + line.split()[5:]) for line in lines) + "\n")
    with pytest.raises(MeasurementError, match="v\\(frc\\)"):
        benches.stall(tmp_path)


# LONG SUPPLY RAMPS

def test_supply_ramp_gives_final_frequency(tmp_path, capsys):
    ramp_file(tmp_path / "ramp_100us.dat", F_HI, end=40e-6)
    benches.ramp_100us(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["ramp_f_mhz"]) == pytest.approx(F_HI / 1e6, rel=5e-3)  # 5 ns samples
    assert float(figures["ramp_settle_pct"]) < 5


def test_supply_ramp_short_of_its_supply_fails(tmp_path):
    ramp_file(tmp_path / "ramp_1ms.dat", F_HI, top=0.95 * VDD, end=40e-6)
    with pytest.raises(MeasurementError, match="never reaches 99 %"):
        benches.ramp_1ms(tmp_path)


# SETTLE60

@pytest.mark.parametrize("late_pct", [0.0, 0.3])
def test_settle60_compares_20us_with_60us(tmp_path, capsys, late_pct):
    for mode, f in (("hi", F_HI), ("lo", F_LO)):
        early = clock_edges(0.6013e-6, 40e-6, 1 / f)
        late = clock_edges(early[-2] + 1 / f, 68e-6, 1 / (f * (1 + late_pct / 100)))
        edge_file(tmp_path / f"settle60_{mode}.dat", early + late, 68e-6, [0.5e-6],
                  ((VDD, VDD), []))
    benches.settle60(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["f_hi_20us_mhz"]) == pytest.approx(F_HI / 1e6, rel=1e-4)
    assert float(figures["change_hi_pct"]) == pytest.approx(late_pct, abs=0.01)
    assert float(figures["change_lo_pct"]) == pytest.approx(late_pct, abs=0.01)


def test_settle60_too_short_fails(tmp_path):
    for mode, f in (("hi", F_HI), ("lo", F_LO)):
        edges = clock_edges(0.6013e-6, 61e-6, 1 / f)
        edge_file(tmp_path / f"settle60_{mode}.dat", edges, 61e-6, [0.5e-6], ((VDD, VDD), []))
    with pytest.raises(MeasurementError, match="from 60us"):
        benches.settle60(tmp_path)
