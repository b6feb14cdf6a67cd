import re
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .mismatch import FIGURE, sample_figures, summary
from .waveform import MeasurementError, crossings, read_wrdata

LIMITS = Path("signoff/vitalclock.limits.toml")
STARTUP_BEFORE, STARTUP_AFTER = 0.5e-6, 5e-6
MODECHG_BEFORE, MODECHG_AFTER = 2e-6, 5e-6
MODES = (("hi", "performance mode"), ("lo", "voice-detect mode"))


# RUN FOLDERS

def bench_runs(folder, bench):
    runs = sorted(path for path in (Path(folder) / "spec" / bench).glob("*") if path.is_dir())
    if not runs:
        raise MeasurementError(f"{folder}: no run of bench {bench}")
    return runs


def conditions(run):
    """Supply and temperature of one run, from its deck and from ngspice's log."""
    deck = (run / "run.sp").read_text() if (run / "run.sp").is_file() else ""
    supplies = re.findall(r"(?im)^\.param vdd=(\S+)", deck)
    log = (run / "run.log").read_text() if (run / "run.log").is_file() else ""
    temperatures = set(re.findall(r"Doing analysis at TEMP = (\S+)", log))
    if not supplies or len(temperatures) != 1:
        raise MeasurementError(f"{run}: no single supply and temperature in run.sp and run.log")
    return float(supplies[-1]), float(temperatures.pop())


def where(run):
    return "{:g} V, {:g} C".format(*conditions(run))


def figures(run):
    path = run / "post.log"
    if not path.is_file():
        raise MeasurementError(f"{run}: no post.log")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{path}: unreadable figure {line.strip()!r}")
    return found


def netlists(folder):
    """'vc_comp and vc_timing extracted' or 'schematics', from the netlists that signoff wrote."""
    files = list((Path(folder) / "netlists").glob("*.spice"))
    if not files:
        raise MeasurementError(f"{folder}: no netlists")
    extracted = sorted(path.stem for path in files if "extracted" in path.read_text().split("\n", 1)[0])
    return " and ".join(extracted) + " extracted" if extracted else "schematics"


def single_file(folder, bench, name):
    runs = [run for run in bench_runs(folder, bench) if (run / name).is_file()]
    if len(runs) != 1:
        raise MeasurementError(f"{folder}: {len(runs)} runs of bench {bench} hold {name}, expected 1")

    # signoff runs the post script only after a clean ngspice run
    if not (runs[0] / "post.log").is_file():
        raise MeasurementError(f"{runs[0]}: no post.log, so the run did not end cleanly")
    t, columns = read_wrdata(runs[0] / name)
    return runs[0], t, {key.lower(): value for key, value in columns.items()}


def finish(figure, image, bottom=0.0):
    figure.tight_layout(rect=(0, bottom, 1, 1))
    Path(image).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(image)


def style(axis):
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)


# FREQUENCY AGAINST TEMPERATURE

def sweep(folder):
    """{(vdd, temp): (f_hi_mhz, f_lo_mhz)} over a full grid of supply and temperature, and
    {(vdd, temp): reason} for the points whose run gave no frequencies."""
    points, missing = {}, {}
    for run in bench_runs(folder, "osc"):
        point = conditions(run)
        if point in points or point in missing:
            raise MeasurementError(f"{run}: {point[0]:g} V, {point[1]:g} C is run twice")
        found = figures(run) if (run / "post.log").is_file() else {}
        if "f_hi_mhz" in found and "f_lo_mhz" in found:
            points[point] = (found["f_hi_mhz"], found["f_lo_mhz"])
        else:
            missing[point] = stop_reason(run)
    supplies = {vdd for vdd, _ in [*points, *missing]}
    temperatures = {temp for _, temp in [*points, *missing]}
    if len(points) + len(missing) != len(supplies) * len(temperatures):
        raise MeasurementError(f"{folder}: {len(points) + len(missing)} points do not fill a grid "
                               f"of {len(supplies)} supplies and {len(temperatures)} temperatures")
    return points, missing


def stop_reason(run):
    log = (run / "run.log").read_text()
    stop = re.search(r"Timestep too small; time = (\S+),", log)
    if stop:
        return f"ngspice stopped at {float(stop.group(1)) * 1e6:.2f} us, timestep too small"
    error = re.search(r"(?m)^Error.*$", log)
    return error.group(0) if error else "no f_hi_mhz and f_lo_mhz in post.log"


def drift_limits(limits=LIMITS):
    """Typical supply and temperature, and the drift limit of each mode, from the limits file."""
    text = tomllib.loads(Path(limits).read_text())
    typical = next(corner for corner in text["corner"] if corner["name"] == "tt")
    rows = {row["name"]: row for row in text["spec"]}
    return (typical["vdd"], typical["temp"]), (rows["drift_hi"]["max"], rows["drift_lo"]["max"])


def deviations(points, reference):
    if reference not in points:
        raise MeasurementError(f"the sweep has no point at {reference[0]:g} V, {reference[1]:g} C")
    return {point: tuple(100 * (value / base - 1) for value, base in zip(values, points[reference]))
            for point, values in points.items()}


def freq_temp(folder, image):
    points, missing = sweep(folder)
    reference, bands = drift_limits()
    change = deviations(points, reference)
    supplies = sorted({vdd for vdd, _ in [*points, *missing]})
    temperatures = sorted({temp for _, temp in [*points, *missing]})

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    for k, (axis, (_, title), band) in enumerate(zip(axes, MODES, bands)):
        base = points[reference][k]
        axis.axhspan(base * (1 - band / 100), base * (1 + band / 100), color="0.9",
                     label=f"+-{band:g} % of {reference[0]:g} V, {reference[1]:g} C")
        axis.set_ylim(base * (1 - 1.3 * band / 100), base * (1 + 1.3 * band / 100))
        for vdd in supplies:
            values = [points.get((vdd, temp), (np.nan, np.nan))[k] for temp in temperatures]
            axis.plot(temperatures, values, marker="o", markersize=3, linewidth=1, label=f"{vdd:g} V")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("temperature (C)", fontsize=8)
        axis.set_ylabel("frequency (MHz)", fontsize=8)
        style(axis)
    axes[1].legend(fontsize=7, loc="lower left")
    figure.suptitle(f"osc bench at tt, {netlists(folder)}", fontsize=9)
    gaps = "; ".join(f"{vdd:g} V, {temp:g} C: {reason}"
                     for (vdd, temp), reason in sorted(missing.items()))
    if gaps:
        figure.text(0.5, 0.02, f"no result at {gaps}", ha="center", fontsize=7)
    finish(figure, image, bottom=0.06 if gaps else 0.0)

    print("vdd_v temp_c f_hi_mhz f_lo_mhz hi_pct lo_pct")
    for point in sorted(points):
        print(f"{point[0]:g} {point[1]:g} {points[point][0]:.5f} {points[point][1]:.5f} "
              f"{change[point][0]:+.2f} {change[point][1]:+.2f}")

    # The plot is still drawn, with the gap marked, so that the stop can be seen.
    if gaps:
        raise MeasurementError(f"no result at {gaps}")


# START-UP AND MODE CHANGE

def two_by_two():
    return plt.subplots(2, 2, figsize=(8, 4), dpi=100, sharex="col",
                        gridspec_kw={"height_ratios": [1, 2]})


def panel(axes, column, t, shown, origin, stimulus, clk, title, xlabel):
    """One column of a two-by-two figure: the stimulus above CLK, in us from origin."""
    time = (t[shown] - origin) * 1e6
    axes[0, column].plot(time, stimulus[shown], linewidth=1, color="C1")
    axes[1, column].plot(time, clk[shown], linewidth=1, color="C0")
    axes[0, column].set_title(title, fontsize=9)
    axes[1, column].set_xlabel(xlabel, fontsize=8)


def close_two_by_two(figure, axes, stimulus, title, image):
    axes[0, 0].set_ylabel(f"{stimulus} (V)", fontsize=8)
    axes[1, 0].set_ylabel("CLK (V)", fontsize=8)
    for axis in axes.flat:
        style(axis)
    figure.suptitle(title, fontsize=9)
    finish(figure, image)


def startup(folder, image):
    figure, axes = two_by_two()
    for column, (mode, title) in enumerate(MODES):
        run, t, columns = single_file(folder, "startup", f"startup_{mode}.dat")
        en = columns["v(xh.en)"]
        vdd = float(en.max())
        en_rise = crossings(t, en, vdd / 2, "rise")
        if len(en_rise) == 0:
            raise MeasurementError(f"{run}: EN never rises")
        start = float(en_rise[0])
        shown = (t >= start - STARTUP_BEFORE) & (t <= start + STARTUP_AFTER)
        panel(axes, column, t, shown, start, en, columns["v(clk)"], f"{title}, {where(run)}",
              "time after EN rises (us)")
    close_two_by_two(figure, axes, "EN", f"startup bench at tt, {netlists(folder)}", image)


def modechg(folder, image):
    run, t, columns = single_file(folder, "modechg", "modechg.dat")
    mode = columns["v(xh.mode)"]
    vdd = float(columns["v(xh.en)"].max())
    falls = crossings(t, mode, vdd / 2, "fall")
    rises = crossings(t, mode, vdd / 2, "rise")
    changes = np.sort(np.concatenate([falls, rises]))
    if len(falls) == 0 or len(rises) == 0:
        raise MeasurementError(f"{run}: MODE does not change both ways")

    # The first fall follows steady performance mode from EN, the last rise steady voice-detect
    # mode. Each window ends before the next change.
    shown_changes = [(float(falls[0]), "MODE falls"), (float(rises[-1]), "MODE rises")]
    figure, axes = two_by_two()
    for column, (change, title) in enumerate(shown_changes):
        later = changes[changes > change]
        stop = min(change + MODECHG_AFTER, later[0] - 0.1e-6 if len(later) else t[-1])
        shown = (t >= change - MODECHG_BEFORE) & (t <= stop)
        panel(axes, column, t, shown, change, mode, columns["v(clk)"],
              f"{title} at {change * 1e6:.2f} us, {where(run)}", "time after the change (us)")
    close_two_by_two(figure, axes, "MODE", f"modechg bench at tt, {netlists(folder)}", image)


# MISMATCH

def mismatch(folder, image):
    samples = sample_figures(folder)
    runs = bench_runs(folder, "osc_mc")
    if len(samples) != len(runs):
        raise MeasurementError(f"{folder}: {len(runs) - len(samples)} of {len(runs)} runs gave no figures")
    result = summary(samples)
    points = {conditions(run) for run in runs}
    if len(points) != 1:
        raise MeasurementError(f"{folder}: the samples ran at {len(points)} conditions")
    vdd, temp = points.pop()
    f = np.array([sample["f_mhz"] for sample in samples])

    figure, axis = plt.subplots(figsize=(8, 3.4), dpi=100)
    axis.hist(f, bins=max(8, int(np.sqrt(len(f)))), color="C0", edgecolor="white")
    axis.axvline(result["f_mean_mhz"], color="k", linewidth=1)
    axis.set_xlabel("frequency, performance mode (MHz)", fontsize=8)
    axis.set_ylabel("samples", fontsize=8)
    style(axis)
    axis.set_title(f"osc_mc bench, {len(f)} mismatch samples at {vdd:g} V, {temp:g} C, "
                   f"{netlists(folder)}\nmean {result['f_mean_mhz']:.4f} MHz, sigma/mean "
                   f"{result['fsigma_pct']:.3f} % ({result['fsigma_low_pct']:.3f} to "
                   f"{result['fsigma_high_pct']:.3f} % at 95 % confidence)", fontsize=8)
    finish(figure, image)


PLOTS = {"freq-temp": freq_temp, "startup": startup, "modechg": modechg, "mismatch": mismatch}


def main(argv):
    if len(argv) != 4 or argv[1] not in PLOTS:
        raise SystemExit(f"usage: python3 -m meas.curves {{{','.join(PLOTS)}}} RUN_FOLDER IMAGE")
    try:
        PLOTS[argv[1]](Path(argv[2]), argv[3])
    except MeasurementError as error:
        raise SystemExit(f"meas.curves {argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)
