import os
import sys
from pathlib import Path

import numpy as np

from .waveform import (MeasurementError, crossings, duty_cycle, edge_count, first_edge,
                       frequency,
                       mean_current, min_pulse, periods, read_wrdata, settling)

# WINDOWS AFTER EACH EVENT
SETTLE_AFTER_EN = 3e-6          # osc: performance mode measured from here to the mode change
SETTLE_AFTER_MODE = 3e-6        # osc: voice-detect mode measured from here to the end
DRIFT_SETTLE_AFTER_EN = 3e-6
MC_SETTLE_AFTER_EN = 3e-6       # osc_mc: within 0.04 % of the final period from 3 us at tt
DRIFT_SETTLE_AFTER_MODE = 3e-6
DRIFT_LO_PERIODS = 2             # a drift point holds two whole voice-detect periods
STANDBY_FROM = 0.2e-6
SETTLE_CHECK_FROM = 20e-6       # the settling rows count periods from 20 us after the event
LATE_CHECK_FROM = 60e-6         # settle60: the same periods 40 us later
RAMP_SETTLE_FROM = 5e-6         # startup_ramp: edges counted from 5 us after VDD reaches 99 %
RAMP_MIN_EDGES = 4              # rising edges after that which count as running
FINAL_PERIODS = 3               # mean of the last periods stands for the final frequency
PULSE_WINDOW_BEFORE = 1e-6      # modechg: pulses counted from 1 us before the change or disable
HI_REFERENCE_SPAN = 2e-6        # modechg, disable: performance-mode period over 2 us before the event
MODE_CHANGES = 6                # modechg: five at unrelated phases, then one back up
READY_RISE_EDGE = 20            # vc_ctrl: READY rises just after this edge from a change down
READY_FALL_EDGE = 3             # and falls just after this one on a change up

DRIFT_POINTS = ["1v10_-20c", "1v10_85c", "1v30_-20c", "1v30_85c"]


def load(folder, name):
    t, columns = read_wrdata(folder / name)
    columns = {key.lower(): value for key, value in columns.items()}
    for needed in ("v(clk)", "v(xh.en)"):
        if needed not in columns:
            raise MeasurementError(f"{name}: no column {needed}")
    clk = columns["v(clk)"]
    en = columns["v(xh.en)"]
    vdd = float(np.max(en))
    if vdd < 0.5:
        raise MeasurementError(f"{name}: EN never rises")
    return t, columns, clk, vdd


def event(t, signal, vdd, direction, name):
    found = crossings(t, signal, vdd / 2, direction)
    if len(found) == 0:
        raise MeasurementError(f"{name}: no {direction} of the stimulus")
    return float(found[0])


def hi_lo_frequencies(t, columns, clk, vdd, settle_after_en, name,
                      settle_after_mode=SETTLE_AFTER_MODE, lo_periods=3):
    en_rise = event(t, columns["v(xh.en)"], vdd, "rise", name)
    mode_fall = event(t, columns["v(xh.mode)"], vdd, "fall", name)
    f_hi = frequency(t, clk, vdd / 2, en_rise + settle_after_en, mode_fall)
    f_lo = frequency(t, clk, vdd / 2, mode_fall + settle_after_mode, t[-1], minimum=lo_periods)
    return f_hi, f_lo, en_rise, mode_fall


def window_mean(t, value, inside):
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("no samples in the averaging window")
    return float(np.trapezoid(value[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# BENCHES

def osc(folder):
    t, columns, clk, vdd = load(folder, "osc.dat")
    f_hi, f_lo, en_rise, mode_fall = hi_lo_frequencies(t, columns, clk, vdd, SETTLE_AFTER_EN,
                                                       "osc.dat")
    supply = -columns["i(vsup)"]
    hi_edges = crossings(t, clk, vdd / 2, "rise")
    hi_edges = hi_edges[(hi_edges >= en_rise + SETTLE_AFTER_EN) & (hi_edges <= mode_fall)]
    lo_edges = crossings(t, clk, vdd / 2, "rise")
    lo_edges = lo_edges[lo_edges >= mode_fall + SETTLE_AFTER_MODE]
    standby = (t >= STANDBY_FROM) & (t <= en_rise - 0.1e-6)
    vrefc = columns["v(xh.xdut.vrefc)"]
    hi_span = (t >= hi_edges[0]) & (t <= hi_edges[-1])
    report({
        "f_hi_mhz": f_hi / 1e6,
        "f_lo_mhz": f_lo / 1e6,
        "duty_hi_pct": duty_cycle(t, clk, vdd / 2, en_rise + SETTLE_AFTER_EN, mode_fall),
        "duty_lo_pct": duty_cycle(t, clk, vdd / 2, mode_fall + SETTLE_AFTER_MODE, t[-1]),
        "idd_hi_ua": mean_current(t, supply, hi_edges) * 1e6,
        "idd_lo_ua": mean_current(t, supply, lo_edges) * 1e6,
        "idd_off_na": window_mean(t, supply, standby) * 1e9,
        "vrefc_pp_mv": float(np.ptp(vrefc[hi_span])) * 1e3,
        "vrefc_offset_mv": window_mean(t, vrefc - columns["v(xh.xdut.vref)"], hi_span) * 1e3,
        "ratio_hi_lo": f_hi / f_lo,
    })


def drift(folder):
    reference = read_drift_point(folder, "1v20_27c")
    figures = {"f_hi_ref_mhz": reference[0] / 1e6, "f_lo_ref_mhz": reference[1] / 1e6}
    worst = [0.0, 0.0]
    for point in DRIFT_POINTS:
        f_hi, f_lo = read_drift_point(folder, point)
        for k, (value, ref) in enumerate(zip((f_hi, f_lo), reference)):
            deviation = 100 * (value / ref - 1)
            worst[k] = max(worst[k], abs(deviation))
            label = point.replace("-", "m")
            figures[f"dev_{('hi', 'lo')[k]}_{label}_pct"] = deviation
    figures["hi_pct"] = worst[0]
    figures["lo_pct"] = worst[1]
    report(figures)


def read_drift_point(folder, point):
    name = f"drift_{point}.dat"
    t, columns, clk, vdd = load(folder, name)
    f_hi, f_lo, _, _ = hi_lo_frequencies(t, columns, clk, vdd, DRIFT_SETTLE_AFTER_EN, name,
                                         DRIFT_SETTLE_AFTER_MODE, DRIFT_LO_PERIODS)
    return f_hi, f_lo


def osc_mc(folder):
    t, columns, clk, vdd = load(folder, "osc_mc.dat")
    en_rise = event(t, columns["v(xh.en)"], vdd, "rise", "osc_mc.dat")
    start = en_rise + MC_SETTLE_AFTER_EN
    report({"f_mhz": frequency(t, clk, vdd / 2, start, t[-1]) / 1e6,
            "duty_pct": duty_cycle(t, clk, vdd / 2, start, t[-1])})


def startup(folder):
    figures = {}
    finals = {}
    for mode in ("hi", "lo"):
        name = f"startup_{mode}.dat"
        t, columns, clk, vdd = load(folder, name)
        en_rise = event(t, columns["v(xh.en)"], vdd, "rise", name)
        figures[f"first_edge_{mode}_us"] = first_edge(
            t, clk, vdd / 2, en_rise, (0.1 * vdd, 0.9 * vdd)) * 1e6
        spans = periods(t, clk, vdd / 2, en_rise + SETTLE_CHECK_FROM, t[-1])
        finals[mode] = float(np.mean(spans[-FINAL_PERIODS:]))
        figures[f"settle_{mode}_pct"] = settling(
            t, clk, vdd / 2, en_rise + SETTLE_CHECK_FROM, final=finals[mode])[0]

    report(figures)


def startup_ramp(folder):
    figures = {}
    running = []
    for mode in ("hi", "lo"):
        name = f"startup_ramp_{mode}.dat"
        t, columns, clk, vdd = load(folder, name)
        if "v(vsup)" not in columns:
            raise MeasurementError(f"{name}: no column v(vsup)")
        supply_up = crossings(t, columns["v(vsup)"], 0.99 * vdd, "rise")
        if len(supply_up) == 0:
            raise MeasurementError(f"{name}: the supply never reaches 99 %")
        supply_up = float(supply_up[0])

        # A stopped oscillator is a result here, so it gives osc_ok = 0 rather than an error.
        rises = crossings(t, clk, vdd / 2, "rise")
        ok = np.count_nonzero(rises > supply_up + RAMP_SETTLE_FROM) >= RAMP_MIN_EDGES
        running.append(ok)
        figures[f"osc_{mode}_ok"] = float(ok)
        if ok:
            figures[f"first_edge_{mode}_us"] = first_edge(
                t, clk, vdd / 2, supply_up, (0.1 * vdd, 0.9 * vdd)) * 1e6
            figures[f"f_{mode}_mhz"] = frequency(
                t, clk, vdd / 2, supply_up + RAMP_SETTLE_FROM, t[-1]) / 1e6
    figures["osc_ok"] = float(all(running))
    report(figures)


def modechg(folder):
    t, columns, clk, vdd = load(folder, "modechg.dat")
    changes = crossings(t, columns["v(xh.mode)"], vdd / 2, "both")
    if len(changes) != MODE_CHANGES:
        raise MeasurementError(f"modechg.dat: {len(changes)} mode changes, expected {MODE_CHANGES}")
    hi_period = 1 / frequency(t, clk, vdd / 2, changes[0] - HI_REFERENCE_SPAN, changes[0])
    shortest = min_pulse(t, clk, vdd / 2, changes[0] - PULSE_WINDOW_BEFORE, t[-1])

    # settling after the last change down, then after the change back up
    worst_settle = 0.0
    for start, stop in ((changes[-2], changes[-1]), (changes[-1], t[-1])):
        spans = periods(t, clk, vdd / 2, start + SETTLE_CHECK_FROM, stop)
        final = float(np.mean(spans[-FINAL_PERIODS:]))
        worst_settle = max(worst_settle, settling(
            t, clk, vdd / 2, start + SETTLE_CHECK_FROM, final=final, t_to=stop)[0])

    # READY: one count of 20 after the last change down, dropped by the change back up
    modei = columns["v(xh.xdut.modei)"]
    ready = columns["v(ready)"]
    down = crossings(t, modei, vdd / 2, "fall")
    up = crossings(t, modei, vdd / 2, "rise")
    if len(down) == 0 or len(up) == 0 or up[-1] < down[-1]:
        raise MeasurementError("modechg.dat: MODEI does not end with a change down and one up")
    rise_edge = edge_count(t, clk, ready, vdd / 2, float(down[-1]), "rise")
    fall_edge = edge_count(t, clk, ready, vdd / 2, float(up[-1]), "fall")
    rises = crossings(t, ready, vdd / 2, "rise")
    ready_ok = (rise_edge == READY_RISE_EDGE and fall_edge == READY_FALL_EDGE
                and len(rises) == 1 and ready[-1] < 0.1 * vdd)

    report({"min_pulse_pct": 100 * shortest / hi_period, "settle_pct": worst_settle,
            "ready_rise_edge": rise_edge, "ready_fall_edge": fall_edge,
            "ready_ok": int(ready_ok)})


def disable(folder):
    shortest = np.inf
    hi_period = None
    for mode in ("hi", "lo"):
        name = f"disable_{mode}.dat"
        t, columns, clk, vdd = load(folder, name)
        off = event(t, columns["v(xh.en)"], vdd, "fall", name)
        if clk[-1] > 0.1 * vdd:
            raise MeasurementError(f"{name}: CLK does not stop low after the disable")
        if mode == "hi":
            hi_period = 1 / frequency(t, clk, vdd / 2, off - HI_REFERENCE_SPAN, off)
        # From 1 us before EN falls, or from the second-last rise before it if that is earlier,
        # so that a whole period is in the window even where the slow period exceeds 1 us.
        before = crossings(t, clk, vdd / 2, "rise")
        before = before[before < off]
        if len(before) < 2:
            raise MeasurementError(f"{name}: fewer than two CLK rises before EN falls")
        start = min(off - PULSE_WINDOW_BEFORE, float(before[-2]))
        shortest = min(shortest, min_pulse(t, clk, vdd / 2, start, t[-1]))
    report({"min_pulse_pct": 100 * shortest / hi_period})


def stall(folder):
    t, columns, clk, vdd = load(folder, "stall_on.dat")
    release = forcing_release(t, columns, "stall_on.dat")
    if np.interp(release, t, clk) < 0.9 * vdd:
        raise MeasurementError("stall_on.dat: CLK is not stuck high when the forcing opens")
    released = crossings(t, clk, vdd / 2, "fall")
    released = released[released > release]
    if len(released) == 0:
        raise MeasurementError("stall_on.dat: CLK never leaves the stuck state")
    recover = first_edge(t, clk, vdd / 2, float(released[0]), (0.1 * vdd, 0.9 * vdd))
    figures = {"stall_recover_us": (released[0] + recover - release) * 1e6}

    t, columns, clk, vdd = load(folder, "stall_off.dat")
    release = forcing_release(t, columns, "stall_off.dat")
    if np.interp(release, t, clk) < 0.9 * vdd:
        raise MeasurementError("stall_off.dat: CLK is not stuck high when the forcing opens")
    disable = crossings(t, columns["v(xh.en)"], vdd / 2, "fall")
    if len(disable) == 0:
        raise MeasurementError("stall_off.dat: EN never falls")
    disable = float(disable[0])
    falls = crossings(t, clk, vdd / 2, "fall")
    falls = falls[falls > release]
    rises = crossings(t, clk, vdd / 2, "rise")
    if len(falls) == 0 or clk[-1] > 0.1 * vdd or np.count_nonzero(rises > release) > 0:
        raise MeasurementError("stall_off.dat: CLK does not stop low after EN falls")
    standby = t >= t[-1] - 1e-6
    supply = -columns["i(vsup)"]
    figures["stall_off_us"] = (falls[-1] - disable) * 1e6
    figures["stall_off_idd_na"] = window_mean(t, supply, standby) * 1e9
    report(figures)


def forcing_release(t, columns, name):
    """Time at which the bench's forcing switches open (v(frc) falls through 0.5)."""
    if "v(frc)" not in columns:
        raise MeasurementError(f"{name}: no column v(frc)")
    opened = crossings(t, columns["v(frc)"], 0.5, "fall")
    if len(opened) == 0:
        raise MeasurementError(f"{name}: the forcing never opens")
    return float(opened[0])


def settle60(folder):
    figures = {}
    for mode in ("hi", "lo"):
        name = f"settle60_{mode}.dat"
        t, columns, clk, vdd = load(folder, name)
        en_rise = event(t, columns["v(xh.en)"], vdd, "rise", name)
        rises = crossings(t, clk, vdd / 2, "rise")
        early = rises[rises >= en_rise + SETTLE_CHECK_FROM][:FINAL_PERIODS + 1]
        late = rises[rises >= en_rise + LATE_CHECK_FROM][:FINAL_PERIODS + 1]
        for label, edges in (("20us", early), ("60us", late)):
            if len(edges) < FINAL_PERIODS + 1:
                raise MeasurementError(f"{name}: fewer than {FINAL_PERIODS} periods from {label}")
        f_early = FINAL_PERIODS / (early[-1] - early[0])
        f_late = FINAL_PERIODS / (late[-1] - late[0])
        figures[f"f_{mode}_20us_mhz"] = f_early / 1e6
        figures[f"f_{mode}_60us_mhz"] = f_late / 1e6
        figures[f"change_{mode}_pct"] = 100 * (f_late / f_early - 1)
    report(figures)


def ramp_1ms(folder):
    supply_ramp(folder, "ramp_1ms.dat")


def ramp_100us(folder):
    supply_ramp(folder, "ramp_100us.dat")


def supply_ramp(folder, name):
    t, columns, clk, vdd = load(folder, name)
    supply_up = crossings(t, columns["v(vsup)"], 0.99 * vdd, "rise")
    if len(supply_up) == 0:
        raise MeasurementError(f"{name}: the supply never reaches 99 %")
    spans = periods(t, clk, vdd / 2, float(supply_up[0]) + SETTLE_CHECK_FROM, t[-1])
    final = float(np.mean(spans[-FINAL_PERIODS:]))
    report({
        "ramp_f_mhz": 1e-6 / final,
        "ramp_settle_pct": settling(t, clk, vdd / 2, float(supply_up[0]) + SETTLE_CHECK_FROM,
                                    final=final)[0],
    })


BENCHES = {"settle60": settle60, "ramp_1ms": ramp_1ms, "ramp_100us": ramp_100us, "stall": stall, "osc": osc, "drift": drift, "osc_mc": osc_mc,
           "startup": startup, "startup_ramp": startup_ramp, "modechg": modechg, "disable": disable}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise SystemExit(f"usage: python3 -m meas {{{','.join(BENCHES)}}}")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("meas: SIGNOFF_DIR is not set")
    try:
        BENCHES[argv[1]](Path(folder))
    except MeasurementError as error:
        raise SystemExit(f"meas {argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)
