import numpy as np
from scipy.integrate import trapezoid

from meas.waveform import MeasurementError, crossings

RAMPS = ("a", "b")
START_FIT = (10e-9, 40e-9)      # after the release, fitted back to it for the start voltage
CURRENT_FROM = 20e-9            # after the release, past the hand-over's charge
FORCE_SETTLE = 100e-9           # after a forced ramp's switch closes
FORCE_END = 5e-9                # before the end of a forced sweep
EDGE_LEVELS = (0.2, 0.8)


def column(columns, name, source):
    for key, value in columns.items():
        if key.lower() == name:
            return value
    raise MeasurementError(f"{source}: no column {name}")


def first_after(times, t, limit=np.inf, what="edge"):
    later = times[(times > t) & (times <= limit)]
    if len(later) == 0:
        raise MeasurementError(f"no {what} after {t:.6g} s")
    return float(later[0])


def start_voltage(t, v, release):
    """Ramp voltage at the release, by a straight-line fit over START_FIT after it."""
    inside = (t >= release + START_FIT[0]) & (t <= release + START_FIT[1])
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"fewer than three samples to fit the start at {release:.6g} s")
    slope, offset = np.polyfit(t[inside] - release, v[inside], 1)
    if slope <= 0:
        raise MeasurementError(f"the ramp released at {release:.6g} s does not rise")
    return float(offset)


def mean_over(t, value, start, stop):
    if stop <= start:
        raise MeasurementError(f"empty averaging window {start:.6g} to {stop:.6g} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, value)], value[inside],
                             [np.interp(stop, t, value)]])
    return float(trapezoid(values, times) / (stop - start))


def edge_time(t, v, vdd, direction, near):
    """0 to 100 % time of a straight edge with the same 20 to 80 % time as the edge near t."""
    low, high = (level * vdd for level in EDGE_LEVELS)
    first, second = (low, high) if direction == "rise" else (high, low)
    start = crossings(t, v, first, direction)
    start = start[start <= near]
    if len(start) == 0:
        raise MeasurementError(f"no {direction} edge at {near:.6g} s")
    stop = first_after(crossings(t, v, second, direction), start[-1],
                       what=f"end of the {direction}")
    return (stop - start[-1]) / (EDGE_LEVELS[1] - EDGE_LEVELS[0])


def thresholds(t, columns, vdd, windows, source):
    """Trip point of each pair above VREFC, from OUT's rise while its ramp is forced slowly.

    windows maps each ramp to the (start, stop) of its forced sweep. OUT can pulse while the
    forced ramp settles, so OUT's rises count from FORCE_SETTLE after the start. There must be
    exactly one, and OUT must stay high from there to the end of the sweep.
    """
    out = column(columns, "v(out)", source)
    vrefc = column(columns, "v(vrefc)", source)
    rises = crossings(t, out, vdd / 2, "rise")
    falls = crossings(t, out, vdd / 2, "fall")
    found = {}
    for ramp, (start, stop) in windows.items():
        inside = rises[(rises > start + FORCE_SETTLE) & (rises < stop)]
        if len(inside) != 1:
            raise MeasurementError(f"{source}: {len(inside)} OUT rises while ramp {ramp} is "
                                   "forced, expected one")
        trip = inside[0]
        if np.any((falls > trip) & (falls < stop - FORCE_END)):
            raise MeasurementError(f"{source}: OUT falls again while ramp {ramp} is forced")
        ramp_v = column(columns, f"v(ramp{ramp})", source)
        found[ramp] = float(np.interp(trip, t, ramp_v) - np.interp(trip, t, vrefc))
    return found


def ramp_figures(t, columns, vdd, t_from, t_to, vth, source, minimum=2):
    """Block figures of each ramp and pair from a run of the ramp bench in one mode.

    As in a frequency measurement on CLK, the window holds the whole periods from the first
    release of ramp A (RSTA falling) at or after t_from to the last before t_to. Each half
    period runs from a release to the OUT rise that ends it. VREFC is its mean over the window,
    vth the pairs' thresholds above it, and the effective capacitance is set so that the
    straight ramp from the mean start voltage reaches VREFC + vth after the mean time to the
    crossing.
    """
    out = column(columns, "v(out)", source)
    vrefc = column(columns, "v(vrefc)", source)
    current = column(columns, "i(vit)", source)
    rises = crossings(t, out, vdd / 2, "rise")
    falls = crossings(t, out, vdd / 2, "fall")
    releases = {ramp: crossings(t, column(columns, f"v(rst{ramp})", source), vdd / 2, "fall")
                for ramp in RAMPS}
    every_release = np.sort(np.concatenate(list(releases.values())))
    starts = releases["a"][(releases["a"] >= t_from) & (releases["a"] <= t_to)]
    if len(starts) < minimum + 1:
        raise MeasurementError(f"{source}: {max(len(starts) - 1, 0)} whole periods between "
                               f"{t_from:.6g} and {t_to:.6g} s, need {minimum}")
    t_from, t_to = starts[0], starts[-1]
    vrefc_mean = mean_over(t, vrefc, t_from, t_to)

    figures = {"vrefc": vrefc_mean}
    for ramp in RAMPS:
        other = "b" if ramp == "a" else "a"
        ramp_v = column(columns, f"v(ramp{ramp})", source)
        level = vrefc_mean + vth[ramp]
        rows = []
        for release in releases[ramp]:
            if release < t_from or release >= t_to:
                continue
            answer = first_after(rises, release, what="OUT rise")
            later = every_release[every_release > release]
            if len(later) and later[0] < answer:
                raise MeasurementError(f"{source}: ramp {ramp} released at {release:.6g} s is "
                                       "reset before OUT rises")
            cross = crossings(t, ramp_v, level, "rise")
            cross = cross[(cross > release) & (cross < answer + 50e-9)]
            if len(cross) == 0:
                raise MeasurementError(f"{source}: ramp {ramp} released at {release:.6g} s never "
                                       f"reaches {level:.6g} V")
            cross = float(cross[0])
            handover = first_after(releases[other], answer, what="hand-over")
            fall = first_after(falls, handover, what="OUT fall")
            rows.append({
                "v0": start_voltage(t, ramp_v, release),
                "ichg": mean_over(t, current, release + CURRENT_FROM, cross) / 2,
                "to_cross": cross - release,
                "td": answer - cross,
                "release_to_out": answer - release,
                "tfall": fall - handover,
                "out_rise": edge_time(t, out, vdd, "rise", answer),
                "out_fall": edge_time(t, out, vdd, "fall", fall),
                "out_high": fall - answer,
            })
        mean = {key: float(np.mean([row[key] for row in rows])) for key in rows[0]}
        if mean["ichg"] <= 0:
            raise MeasurementError(f"{source}: ramp {ramp} has no charging current")
        swing = level - mean["v0"]
        if swing <= 0:
            raise MeasurementError(f"{source}: ramp {ramp} starts above its trip point")
        mean["ceff"] = mean["ichg"] * mean["to_cross"] / swing
        mean["vth"] = vth[ramp]
        mean["count"] = len(rows)
        figures[ramp] = mean
    return figures


def toggle_delays(t, columns, vdd, source):
    """Delays of vc_tff, from OUT's rise to each release and from OUT's fall to MODEI."""
    out = column(columns, "v(out)", source)
    rises = crossings(t, out, vdd / 2, "rise")
    falls = crossings(t, out, vdd / 2, "fall")
    if len(rises) < 3 or len(falls) < 3:
        raise MeasurementError(f"{source}: {len(rises)} OUT rises and {len(falls)} falls, "
                               "expected three")
    release_a = first_after(crossings(t, column(columns, "v(rsta)", source), vdd / 2, "fall"),
                            rises[0], rises[1], "release of ramp A after the first pulse")
    release_b = first_after(crossings(t, column(columns, "v(rstb)", source), vdd / 2, "fall"),
                            rises[1], rises[2], "release of ramp B after the second pulse")
    modei = crossings(t, column(columns, "v(modei)", source), vdd / 2, "both")
    early = modei[(modei > rises[0]) & (modei < falls[2])]
    if len(early):
        raise MeasurementError(f"{source}: MODEI moves at {early[0]:.6g} s, "
                               "before OUT's third fall")
    change = first_after(modei, falls[2], what="MODEI change after the third pulse")
    return {"trel_a": release_a - rises[0], "trel_b": release_b - rises[1],
            "t_modei": change - falls[2]}
