import argparse
import os
import re
import resource
import sys
import time
from pathlib import Path

from meas.waveform import MeasurementError, crossings, frequency, read_wrdata

from . import figures, icarus, spice

MODES = ("hi", "lo")
RAMPS = ("a", "b")
SETTLE_AFTER_EN = 3e-6          # both sides are compared over the periods from here to the end
MIN_PERIODS = 2                 # whole periods in the window, in either mode
MIN_MODE_CHANGES = 10000        # in the record of random mode changes
MODES_FIGURES = ("events", "mode_changes", "enable_toggles", "period_hi_ns", "period_lo_ns",
                 "min_pulse_pct", "settle_mode_us", "settle_enable_us", "late_dev_pct",
                 "unsettled")


# SIGNOFF ENVIRONMENT

def corner():
    names = {"folder": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST",
             "vdd": "SIGNOFF_VDD"}
    missing = [variable for variable in names.values() if not os.environ.get(variable)]
    if missing:
        raise SystemExit(f"model: {', '.join(missing)} not set")
    found = {key: os.environ[variable] for key, variable in names.items()}
    found["folder"] = Path(found["folder"])
    found["vdd"] = float(found["vdd"])
    return found


def load(folder, name):
    t, columns = read_wrdata(Path(folder) / name)
    return t, {key.lower(): value for key, value in columns.items()}


def rise(t, signal, vdd, name):
    found = crossings(t, signal, vdd / 2, "rise")
    if len(found) == 0:
        raise MeasurementError(f"{name}: no rising edge")
    return float(found[0])


# BLOCK BENCHES

def ramp_bench(env, log_figures):
    """Block figures of both ramps and pairs in each mode, and the start time."""
    vdd = env["vdd"]
    blocks = {}
    for mode in MODES:
        name = f"model_ramp_{mode}.dat"
        times = {}
        for key in ("tforce", "tfa", "tfb", "tend"):
            if f"{key}_{mode}" not in log_figures:
                raise MeasurementError(f"model_ramp.log: no {key}_{mode}")
            times[key] = log_figures[f"{key}_{mode}"]
        t, columns = load(env["folder"], name)
        eni = rise(t, columns["v(eni)"], vdd, f"{name} ENI")
        vth = figures.thresholds(t, columns, vdd, {"a": (times["tfa"], times["tfb"] - 50e-9),
                                                   "b": (times["tfb"], times["tend"])}, name)
        blocks[mode] = figures.ramp_figures(t, columns, vdd, eni + SETTLE_AFTER_EN,
                                            times["tforce"], vth, name)
        if mode == "hi":
            blocks["t_start"] = rise(t, columns["v(biasok)"], vdd, f"{name} BIASOK") - eni
    return blocks


def tff_bench(env, blocks):
    """Toggle and MODEI delays in each mode, with OUT's edges from the ramp bench, and CPU time."""
    delays = {}
    cpu = 0.0
    for mode in MODES:
        # the first pulse releases ramp A, so it is the end of B's half period
        params = {}
        for pulse, ramp in (("1", "b"), ("2", "a")):
            figure = blocks[mode][ramp]
            params[f"rise{pulse}"] = figure["out_rise"]
            params[f"fall{pulse}"] = figure["out_fall"]
            params[f"width{pulse}"] = figure["out_high"]
        params["mhi"] = 1 if mode == "hi" else 0
        deck = spice.compose("benches/model_tff.sp", env["folder"], env["header"],
                             env["netlist"], params, f"model_tff_{mode}.sp")
        cpu += spice.run(deck)[1]
        t, columns = load(env["folder"], f"model_tff_{mode}.dat")
        delays[mode] = figures.toggle_delays(t, columns, env["vdd"], f"model_tff_{mode}.dat")
    return delays, cpu


def whole_circuit(env):
    vdd = env["vdd"]
    found = {}
    for mode in MODES:
        name = f"model_osc_{mode}.dat"
        t, columns = load(env["folder"], name)
        en = rise(t, columns["v(xh.en)"], vdd, f"{name} EN")
        found[mode] = frequency(t, columns["v(clk)"], vdd / 2, en + SETTLE_AFTER_EN, t[-1],
                                minimum=MIN_PERIODS)
    return found


# MODEL

def parameters(vdd, blocks, delays):
    """The model's parameters, in its units (V, uA, pF, ns)."""
    found = {"VDD": vdd, "T_START": blocks["t_start"] * 1e9,
             "T_MODEI": 0.5 * (delays["hi"]["t_modei"] + delays["lo"]["t_modei"]) * 1e9}
    for mode in MODES:
        suffix = mode.upper()
        found[f"VREFC_{suffix}"] = blocks[mode]["vrefc"]
        for ramp in RAMPS:
            other = "b" if ramp == "a" else "a"
            figure = blocks[mode][ramp]
            key = f"{ramp.upper()}_{suffix}"
            found[f"ICHG_{key}"] = figure["ichg"] * 1e6
            found[f"CEFF_{key}"] = figure["ceff"] * 1e12
            found[f"V0_{key}"] = figure["v0"]
            found[f"VTH_{key}"] = figure["vth"]
            found[f"TD_{key}"] = figure["td"] * 1e9
            # OUT falls after the hand-over that ends the other ramp's half period
            found[f"TFALL_{key}"] = blocks[mode][other]["tfall"] * 1e9
            found[f"TREL_{key}"] = delays[mode][f"trel_{ramp}"] * 1e9
    return found


def model_frequencies(folder, params):
    found = icarus.simulate("model/frequency_tb.sv", folder, params, ("f_hi_mhz", "f_lo_mhz"))
    return {"hi": found["f_hi_mhz"] * 1e6, "lo": found["f_lo_mhz"] * 1e6}


def block_report(params):
    report = {"vrefc_hi_mv": params["VREFC_HI"] * 1e3, "vrefc_lo_mv": params["VREFC_LO"] * 1e3,
              "t_start_us": params["T_START"] * 1e-3, "t_modei_ns": params["T_MODEI"]}
    for mode in MODES:
        for ramp in RAMPS:
            key = f"{ramp.upper()}_{mode.upper()}"
            label = f"{ramp}_{mode}"
            report[f"ichg_{label}_ua"] = params[f"ICHG_{key}"]
            report[f"ceff_{label}_pf"] = params[f"CEFF_{key}"]
            report[f"v0_{label}_mv"] = params[f"V0_{key}"] * 1e3
            report[f"vth_{label}_mv"] = params[f"VTH_{key}"] * 1e3
            report[f"td_{label}_ns"] = params[f"TD_{key}"]
            report[f"tfall_{label}_ns"] = params[f"TFALL_{key}"]
            report[f"trel_{label}_ns"] = params[f"TREL_{key}"]
    return report


def print_figures(found):
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


# COMMANDS

def bench(whole=True):
    """Block benches, the model and, with whole, the whole circuit at the present corner."""
    started = time.time()
    env = corner()
    ramp_deck = spice.compose("benches/model_ramp.sp", env["folder"], env["header"],
                              env["netlist"])
    osc_job = None
    if whole:
        osc_deck = spice.compose("benches/model_osc.sp", env["folder"], env["header"],
                                 env["netlist"])
        osc_job = spice.start(osc_deck)
    cpu = {}
    try:
        ramp_log, cpu["ramp"] = spice.run(ramp_deck)
        blocks = ramp_bench(env, ramp_log)
        delays, cpu["tff"] = tff_bench(env, blocks)
        params = parameters(env["vdd"], blocks, delays)
        f_model = model_frequencies(env["folder"], params)
        if osc_job:
            _, cpu["osc"] = spice.finish(osc_job)
            osc_job = None
            f_tran = whole_circuit(env)
    finally:
        # a failed block bench stops the whole-circuit run it started
        if osc_job:
            spice.stop(osc_job)

    found = {}
    if whole:
        for mode in MODES:
            found[f"err_{mode}_pct"] = 100 * abs(f_model[mode] / f_tran[mode] - 1)
    for mode in MODES:
        found[f"f_model_{mode}_mhz"] = f_model[mode] / 1e6
        if whole:
            found[f"f_tran_{mode}_mhz"] = f_tran[mode] / 1e6
    found.update(block_report(params))
    for name, seconds in cpu.items():
        found[f"cpu_{name}_s"] = seconds
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    found["cpu_s"] = usage.ru_utime + usage.ru_stime
    found["wall_s"] = time.time() - started
    print_figures(found)


def modes(folder):
    """Random mode changes and enable toggles on the model with its typical parameters."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()
    found = icarus.simulate("model/modes_tb.sv", folder, {}, MODES_FIGURES)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    found["cpu_s"] = usage.ru_utime + usage.ru_stime
    found["wall_s"] = time.time() - started
    print_figures(found)
    if found["unsettled"] > 0:
        raise icarus.ModelError(f"{found['unsettled']:.0f} events did not settle before the next")
    if found["mode_changes"] < MIN_MODE_CHANGES:
        raise icarus.ModelError(f"{found['mode_changes']:.0f} mode changes, "
                                f"need {MIN_MODE_CHANGES}")


def wander(folders):
    """Table of the model's frequency at the supply and temperature extremes of each corner.

    Each model_blocks run is named CORNER_temp_T_vdd_V by signoff, and every corner needs one
    run at 1.2 V and 27 C as its reference.
    """
    corners = {}
    for folder in folders:
        for log in sorted(Path(folder).glob("spec/model_blocks/*/command.log")):
            found = spice.figures(log.read_text())
            header = (log.parent / "header.spice").read_text()
            vdd = re.search(r"^\.param vdd=(\S+)", header, re.MULTILINE)
            temp = re.search(r"^\.temp (\S+)", header, re.MULTILINE)
            if not (vdd and temp) or "f_model_hi_mhz" not in found or "f_model_lo_mhz" not in found:
                raise MeasurementError(f"{log}: no result")
            corners.setdefault(log.parent.name.split("_temp_")[0], []).append(
                {"vdd": float(vdd.group(1)), "temp": float(temp.group(1)),
                 "hi": found["f_model_hi_mhz"], "lo": found["f_model_lo_mhz"]})
    if not corners:
        raise MeasurementError("no model_blocks runs")

    print(".. list-table::\n   :header-rows: 1\n")
    for heading in ("Corner", "Supply (V)", "Temperature (C)", "Performance (MHz)", "Change (%)",
                    "Voice-detect (MHz)", "Change (%)"):
        print(f"   {'*' if heading == 'Corner' else ' '} - {heading}")
    order = sorted(corners, key=lambda name: (name != "tt", name != "slow_cold", name))
    for name in order:
        points = corners[name]
        nominal = [p for p in points if p["vdd"] == 1.2 and p["temp"] == 27]
        if len(nominal) != 1:
            raise MeasurementError(f"{name}: no single run at 1.2 V and 27 C")
        reference = nominal[0]
        for point in sorted(points, key=lambda p: (p["vdd"], p["temp"])):
            cells = (name, f"{point['vdd']:.1f}", f"{point['temp']:.0f}", f"{point['hi']:.5f}",
                     f"{100 * (point['hi'] / reference['hi'] - 1):+.2f}", f"{point['lo']:.6f}",
                     f"{100 * (point['lo'] / reference['lo'] - 1):+.2f}")
            for k, cell in enumerate(cells):
                print(f"   {'*' if k == 0 else ' '} - {cell}")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    parser.add_argument("command", choices=("bench", "blocks", "modes", "wander"),
                        help="bench: block benches, model and whole circuit at the corner; "
                             "blocks: the same without the whole circuit; modes: random mode "
                             "changes and enable toggles on the model; wander: table of "
                             "model_blocks runs")
    parser.add_argument("folders", nargs="*", type=Path)
    args = parser.parse_args(argv[1:])
    try:
        if args.command == "modes":
            modes(args.folders[0] if args.folders else Path("build/model-modes"))
        elif args.command == "wander":
            wander(args.folders)
        else:
            bench(whole=args.command == "bench")
    except (MeasurementError, spice.SimulationError, icarus.ModelError) as error:
        raise SystemExit(f"model {args.command}: {error}")


if __name__ == "__main__":
    main(sys.argv)
