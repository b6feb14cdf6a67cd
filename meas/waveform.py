from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid


class MeasurementError(ValueError):
    """A waveform file or window that cannot give the measurement asked for."""


# READING

def read_wrdata(path, t_stop=None):
    """Read a file written by ngspice wrdata with wr_singlescale and wr_vecnames.

    Returns the time vector and a dict of the other columns by vector name.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    names = lines[0].split()
    if len(names) < 2:
        raise MeasurementError(f"{path}: header needs time and at least one vector")
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two data rows")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != len(names):
            if number == len(lines) and len(tokens) < len(names):
                raise MeasurementError(f"{path}: truncated, last row has {len(tokens)} of "
                                       f"{len(names)} columns")
            raise MeasurementError(f"{path}: line {number} has {len(tokens)} columns, "
                                   f"expected {len(names)}")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise MeasurementError(f"{path}: line {number} is not numeric: {line.strip()!r}")

    data = np.array(rows)
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        bad = int(np.argmax(np.diff(t) <= 0)) + 3
        raise MeasurementError(f"{path}: time does not increase at line {bad}")
    if t_stop is not None and t[-1] < t_stop * (1 - 1e-6):
        raise MeasurementError(f"{path}: truncated, data ends at {t[-1]:.6g} s before "
                               f"t_stop {t_stop:.6g} s")
    return t, {name: data[:, k] for k, name in enumerate(names[1:], start=1)}


# EDGES

def crossings(t, v, level, direction="rise"):
    """Times where v crosses level, by linear interpolation ("rise", "fall" or "both")."""
    t = np.asarray(t, dtype=float)
    above = np.asarray(v, dtype=float) > level
    index = np.flatnonzero(above[1:] != above[:-1])
    if direction == "rise":
        index = index[above[index + 1]]
    elif direction == "fall":
        index = index[~above[index + 1]]
    elif direction != "both":
        raise ValueError(f"direction must be rise, fall or both, not {direction!r}")
    v = np.asarray(v, dtype=float)
    share = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + share * (t[index + 1] - t[index])


def _window(times, t_from, t_to):
    t_from = -np.inf if t_from is None else t_from
    t_to = np.inf if t_to is None else t_to
    return times[(times >= t_from) & (times <= t_to)]


def periods(t, v, level, t_from=None, t_to=None, minimum=3):
    """Every whole period (rising edge to rising edge) inside the window."""
    rises = _window(crossings(t, v, level, "rise"), t_from, t_to)
    if len(rises) < minimum + 1:
        raise MeasurementError(f"{max(len(rises) - 1, 0)} whole periods in the window, "
                               f"need {minimum}")
    return np.diff(rises)


def frequency(t, v, level, t_from=None, t_to=None, minimum=3):
    """Mean frequency over the whole periods inside the window."""
    rises = _window(crossings(t, v, level, "rise"), t_from, t_to)
    if len(rises) < minimum + 1:
        raise MeasurementError(f"{max(len(rises) - 1, 0)} whole periods in the window, "
                               f"need {minimum}")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def pulse_widths(t, v, level, t_from=None, t_to=None):
    """High times and low times of the pulses that lie wholly inside the window."""
    edges = _window(crossings(t, v, level, "both"), t_from, t_to)
    if len(edges) < 2:
        raise MeasurementError("no whole pulse in the window")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    after = np.interp(edges[0] + 1e-3 * (edges[1] - edges[0]), t, v)
    widths = np.diff(edges)
    first_high = after > level
    high = widths[0::2] if first_high else widths[1::2]
    low = widths[1::2] if first_high else widths[0::2]
    return high, low


def min_pulse(t, v, level, t_from=None, t_to=None):
    """The shortest high or low time inside the window."""
    high, low = pulse_widths(t, v, level, t_from, t_to)
    return float(np.min(np.concatenate([high, low])))


def duty_cycle(t, v, level, t_from=None, t_to=None, minimum=3):
    """Mean high time over mean period, in percent, from whole periods only."""
    rises = _window(crossings(t, v, level, "rise"), t_from, t_to)
    if len(rises) < minimum + 1:
        raise MeasurementError(f"{max(len(rises) - 1, 0)} whole periods in the window, "
                               f"need {minimum}")
    falls = crossings(t, v, level, "fall")
    high = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if len(inside) != 1:
            raise MeasurementError(f"{len(inside)} falling edges in the period at {start:.6g} s")
        high.append(inside[0] - start)
    return 100 * np.mean(high) / np.mean(np.diff(rises))


def edge_count(t, clock, signal, level, t_event, direction):
    """The rising clock edge after t_event that the signal's next change follows.

    Edges are numbered from t_event, the first rising edge after it being 1. The signal's first
    crossing in the given direction after t_event must come after edge k and before edge k + 1,
    and k is returned (0 if it comes before the first edge).
    """
    changes = _window(crossings(t, signal, level, direction), t_event, None)
    if len(changes) == 0:
        raise MeasurementError(f"no {direction} of the signal after {t_event:.6g} s")
    edges = _window(crossings(t, clock, level, "rise"), t_event, None)
    if len(edges) == 0 or edges[-1] < changes[0]:
        raise MeasurementError("the clock stops before the signal changes")
    return int(np.count_nonzero(edges < changes[0]))


# SETTLING

def settling(t, v, level, t0, final=None, last=5, band=2.0, t_to=None):
    """Worst deviation in percent of each whole period after t0 from the final period.

    The final period is given, or else the mean of the last periods. Returns the worst
    deviation and the time (a period's closing edge) after which every period stays within
    band percent; that time is t0 when all are within it.
    """
    rises = _window(crossings(t, v, level, "rise"), t0, t_to)
    if len(rises) < 2:
        raise MeasurementError("no whole period after t0")
    spans = np.diff(rises)
    if final is None:
        if len(spans) < last:
            raise MeasurementError(f"{len(spans)} periods after t0, need {last} for the final one")
        final = np.mean(spans[-last:])
    deviation = 100 * (spans - final) / final
    outside = np.flatnonzero(np.abs(deviation) > band)
    settled = t0 if len(outside) == 0 else rises[outside[-1] + 1]
    return float(np.max(np.abs(deviation))), float(settled)


# CURRENT AND START-UP

def mean_current(t, i, edges):
    """Mean of i over whole periods, from the first to the last of the given rising edges."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise MeasurementError("need two edges for a whole period")
    start, end = edges[0], edges[-1]
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    inside = (t > start) & (t < end)
    times = np.concatenate([[start], t[inside], [end]])
    values = np.concatenate([[np.interp(start, t, i)], i[inside], [np.interp(end, t, i)]])
    return trapezoid(values, times) / (end - start)


def first_edge(t, v, level, t0, full_swing):
    """Time from t0 to the first rising edge of a pulse that reaches both full-swing levels.

    full_swing is (low, high): the pulse must start from below low and rise above high.
    """
    low, high = full_swing
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    after = t >= t0
    t, v = t[after], v[after]
    was_low = False
    for k in range(len(v)):
        if v[k] < low:
            was_low = True
        elif was_low and v[k] > high:
            rises = crossings(t[:k + 1], v[:k + 1], level, "rise")
            return float(rises[-1] - t0)
    raise MeasurementError("no full-swing rising edge after t0")
