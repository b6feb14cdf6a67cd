from pathlib import Path

import numpy as np
import pytest

from meas.waveform import (MeasurementError, crossings, duty_cycle, edge_count, first_edge,
                           frequency,
                           mean_current, min_pulse, periods, pulse_widths, read_wrdata, settling)

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
MID = VDD / 2


def load(name, t_stop=None):
    return read_wrdata(CASES / name, t_stop)


# READING

def test_read_names_and_columns():
    t, columns = load("current.txt")
    assert list(columns) == ["v(clk)", "i(vdd)"]
    assert len(t) == len(columns["i(vdd)"])


def test_missing_file():
    with pytest.raises(MeasurementError, match="not found"):
        load("no_such_file.txt")


def test_empty_file():
    with pytest.raises(MeasurementError, match="empty"):
        load("empty.txt")


def test_truncated_last_row():
    with pytest.raises(MeasurementError, match="truncated.txt: truncated"):
        load("truncated.txt")


def test_truncated_before_t_stop():
    with pytest.raises(MeasurementError, match="before t_stop"):
        load("square.txt", t_stop=10e-6)


def test_garbled_line():
    with pytest.raises(MeasurementError, match="line 121 is not numeric"):
        load("garbled.txt")


def test_time_going_back():
    with pytest.raises(MeasurementError, match="does not increase"):
        load("backwards.txt")


def test_error_is_a_value_error():
    assert issubclass(MeasurementError, ValueError)


# PERIOD AND DUTY

def test_square_frequency_and_duty():
    t, columns = load("square.txt")
    clk = columns["v(clk)"]
    assert frequency(t, clk, MID) == pytest.approx(3.072e6, rel=1e-3)
    assert duty_cycle(t, clk, MID) == pytest.approx(50, rel=1e-3)
    assert np.all(periods(t, clk, MID) == pytest.approx(1 / 3.072e6, rel=1e-3))


def test_frequency_window():
    t, columns = load("square.txt")
    clk = columns["v(clk)"]
    assert frequency(t, clk, MID, 2e-6, 5e-6) == pytest.approx(3.072e6, rel=1e-3)
    with pytest.raises(MeasurementError, match="need 3"):
        frequency(t, clk, MID, 2e-6, 2.8e-6)


def test_crossing_directions():
    t, columns = load("square.txt")
    rises = crossings(t, columns["v(clk)"], MID, "rise")
    falls = crossings(t, columns["v(clk)"], MID, "fall")
    assert rises[0] == pytest.approx(100e-9, abs=1e-12)
    assert falls[0] == pytest.approx(100e-9 + 0.5 / 3.072e6, abs=1e-12)


@pytest.mark.parametrize("column, duty", [("v(a)", 45), ("v(b)", 55)])
def test_unequal_halves(column, duty):
    t, columns = load("unequal.txt")
    wave = columns[column]
    period = 1 / 768e3
    assert duty_cycle(t, wave, MID) == pytest.approx(duty, rel=1e-3)
    high, low = pulse_widths(t, wave, MID)
    assert np.mean(high) == pytest.approx(duty / 100 * period, rel=1e-3)
    assert np.mean(low) == pytest.approx((100 - duty) / 100 * period, rel=1e-3)
    assert min_pulse(t, wave, MID) == pytest.approx(0.45 * period, rel=1e-3)


# SETTLING

def relaxing_rises(sign):
    final = 1 / 3.072e6
    rises = [50e-9]
    while rises[-1] < 40e-6:
        rises.append(rises[-1] + final * (1 + sign * 0.1 * np.exp(-rises[-1] / 3e-6)))
    return np.array(rises), final


@pytest.mark.parametrize("name, sign", [("settle_above.txt", 1), ("settle_below.txt", -1)])
def test_settling_band(name, sign):
    t, columns = load(name)
    rises, final = relaxing_rises(sign)
    deviation = 100 * (np.diff(rises) - final) / final
    outside = np.flatnonzero(np.abs(deviation) > 2)
    expected = rises[outside[-1] + 1]
    assert 4.5e-6 < expected < 5.2e-6

    worst, settled = settling(t, columns["v(clk)"], MID, 0.0)
    assert worst == pytest.approx(10 * np.exp(-50e-9 / 3e-6), rel=1e-3)
    assert settled == pytest.approx(expected, abs=1e-9)

    worst, settled = settling(t, columns["v(clk)"], MID, 0.0, final=final)
    assert settled == pytest.approx(expected, abs=1e-9)


def test_settled_from_the_start():
    t, columns = load("settle_above.txt")
    worst, settled = settling(t, columns["v(clk)"], MID, 20e-6)
    assert worst < 0.1
    assert settled == 20e-6


# CURRENT AND START-UP

def test_mean_current_over_whole_periods():
    t, columns = load("current.txt")
    edges = crossings(t, columns["v(clk)"], MID, "rise")
    period = 1 / 3.072e6
    expected = 2e-6 + 0.5 * 10e-9 * 40e-6 / period
    assert mean_current(t, columns["i(vdd)"], edges) == pytest.approx(expected, rel=1e-3)


def test_first_full_swing_edge():
    t, columns = load("first_edge.txt")
    delay = first_edge(t, columns["v(clk)"], MID, 0.5e-6, (0.1 * VDD, 0.9 * VDD))
    assert delay == pytest.approx(1.5e-6, abs=1e-10)
    with pytest.raises(MeasurementError, match="no full-swing"):
        first_edge(t, columns["v(clk)"], MID, 2.1e-6, (0.1 * VDD, 0.9 * VDD))


# EDGE COUNTS

def counted_clock(period=100e-9, first=10e-9, stop=3e-6, step=0.5e-9):
    t = np.arange(0, stop, step)
    phase = (t - first) % period
    clock = np.where((t >= first) & (phase < period / 2), VDD, 0.0)
    return t, clock


def step_at(t, when, rising=True):
    high = t >= when
    return np.where(high if rising else ~high, VDD, 0.0)


@pytest.mark.parametrize("when, edge", [(1915e-9, 20), (1905e-9, 19), (2015e-9, 21)])
def test_edge_count_of_a_rise(when, edge):
    t, clock = counted_clock()
    assert edge_count(t, clock, step_at(t, when), MID, 5e-9, "rise") == edge


def test_edge_count_of_a_fall_and_its_direction():
    t, clock = counted_clock()
    ready = step_at(t, 1200e-9) * (1 - step_at(t, 2215e-9) / VDD)
    assert edge_count(t, clock, ready, MID, 1990e-9, "fall") == 3
    assert edge_count(t, clock, ready, MID, 5e-9, "rise") == 12
    with pytest.raises(MeasurementError, match="no rise"):
        edge_count(t, clock, ready, MID, 1990e-9, "rise")


def test_edge_count_clock_stopped():
    t, clock = counted_clock()
    clock[t > 1e-6] = 0.0
    with pytest.raises(MeasurementError, match="clock stops"):
        edge_count(t, clock, step_at(t, 1915e-9), MID, 5e-9, "rise")
