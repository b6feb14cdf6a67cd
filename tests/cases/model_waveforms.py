"""Synthetic waveforms of the model's block benches, with known block figures.

tests/test_model_figures.py writes them in the ngspice wrdata format at test time. Every edge is
straight and every breakpoint is on the time grid, so linear interpolation gives exact answers.
"""

import numpy as np

VDD = 1.2
VREFC = 0.42
STEP = 0.1e-9

# RAMP BENCH
RAMP = {
    "a": {"ichg": 3.0e-6, "ceff": 1.10e-12, "v0": -1.0e-3, "vth": -15e-3, "td": 6e-9},
    "b": {"ichg": 3.0e-6, "ceff": 1.05e-12, "v0": 1.5e-3, "vth": -12e-3, "td": 7e-9},
}
FIRST_RELEASE = 100e-9
HANDOVER = 0.5e-9               # from OUT at half supply to the next release
TFALL = 4e-9                    # from the release to OUT at half supply
OUT_RISE = 1e-9
OUT_FALL = 2e-9
RESET_EDGE = 0.2e-9
HALF_PERIODS = 6
SWEEP_RATE = 80e-3 / 1e-6
SWEEP_START = -35e-3
SWEEP_TIME = 0.5e-6


def half_period(ramp):
    figure = RAMP[ramp]
    swing = VREFC + figure["vth"] - figure["v0"]
    return swing * figure["ceff"] / figure["ichg"] + figure["td"]


def ramp_case():
    """One mode of model_ramp.sp: B released first, then the ramps take turns, then the sweeps.

    Returns t, the columns and the forced windows of the sweeps.
    """
    releases = {"a": [], "b": []}
    answers = {"a": [], "b": []}
    falls = []
    release = FIRST_RELEASE
    ramp = "b"
    for _ in range(HALF_PERIODS):
        releases[ramp].append(release)
        answer = release + half_period(ramp)
        answers[ramp].append(answer)
        release = answer + HANDOVER
        falls.append(release + TFALL)
        ramp = "a" if ramp == "b" else "b"
    releases[ramp].append(release)
    t_force = release + 100e-9
    windows = {"a": (t_force + 50e-9, t_force + 50e-9 + SWEEP_TIME),
               "b": (t_force + 100e-9 + SWEEP_TIME, t_force + 100e-9 + 2 * SWEEP_TIME)}
    t_end = windows["b"][1] + 50e-9

    out = [(0.0, 0.0)]
    every = sorted([(time, "rise") for times in answers.values() for time in times]
                   + [(time, "fall") for time in falls])
    for time, kind in every:
        width = OUT_RISE if kind == "rise" else OUT_FALL
        low, high = (0.0, VDD) if kind == "rise" else (VDD, 0.0)
        out += [(time - width / 2, low), (time + width / 2, high)]
    for ramp, (start, stop) in windows.items():
        trip = start + (RAMP[ramp]["vth"] - SWEEP_START) / SWEEP_RATE
        out += [(trip - OUT_RISE / 2, 0.0), (trip + OUT_RISE / 2, VDD),
                (stop - OUT_FALL / 2, VDD), (stop + OUT_FALL / 2, 0.0)]
    out.append((t_end, 0.0))
    out = np.array(sorted(out))

    breakpoints = [out[:, 0]]
    resets = {}
    ramps = {}
    for ramp in ("a", "b"):
        figure = RAMP[ramp]
        slope = figure["ichg"] / figure["ceff"]
        shape = [(0.0, 0.0)]
        reset = [(0.0, VDD)]
        for start in releases[ramp]:
            stop = min([h for h in releases["a"] + releases["b"] if h > start] + [t_force])
            shape += [(start, 0.0), (start + 1e-15, figure["v0"]),
                      (stop, figure["v0"] + slope * (stop - start)), (stop + 1e-15, 0.0)]
            reset += [(start - RESET_EDGE / 2, VDD), (start + RESET_EDGE / 2, 0.0),
                      (stop - RESET_EDGE / 2, 0.0), (stop + RESET_EDGE / 2, VDD)]
        start, stop = windows[ramp]
        shape += [(start, 0.0), (start + 1e-15, VREFC + SWEEP_START),
                  (stop, VREFC + SWEEP_START + SWEEP_RATE * (stop - start)), (stop + 1e-15, 0.0)]
        reset += [(start - RESET_EDGE / 2, VDD), (start + RESET_EDGE / 2, 0.0),
                  (stop - RESET_EDGE / 2, 0.0), (stop + RESET_EDGE / 2, VDD)]
        shape.append((t_end, 0.0))
        reset.append((t_end, VDD))
        ramps[ramp] = np.array(shape)
        resets[ramp] = np.array(reset)
        breakpoints += [ramps[ramp][:, 0], resets[ramp][:, 0]]

    t = grid(t_end, breakpoints)
    columns = {
        "v(eni)": np.full_like(t, VDD),
        "v(rampa)": np.interp(t, ramps["a"][:, 0], ramps["a"][:, 1]),
        "v(rampb)": np.interp(t, ramps["b"][:, 0], ramps["b"][:, 1]),
        "v(vrefc)": np.full_like(t, VREFC),
        "v(out)": np.interp(t, out[:, 0], out[:, 1]),
        "v(rsta)": np.interp(t, resets["a"][:, 0], resets["a"][:, 1]),
        "v(rstb)": np.interp(t, resets["b"][:, 0], resets["b"][:, 1]),
        "i(vit)": np.full_like(t, 2 * RAMP["a"]["ichg"]),
    }
    return t, columns, windows, t_force


# FLIP-FLOP BENCH
PULSES = (150e-9, 350e-9, 550e-9)
PULSE_WIDTH = 6e-9
TREL = {"a": 1.5e-9, "b": 1.6e-9}
T_MODEI = 0.4e-9
EDGE = 0.5e-9


def tff_case(modei_early=False):
    """model_tff.sp in one mode: three OUT pulses, the releases and MODEI's change."""
    t_end = 700e-9
    out = [(0.0, 0.0)]
    for start in PULSES:
        out += [(start - EDGE / 2, 0.0), (start + EDGE / 2, VDD),
                (start + PULSE_WIDTH - EDGE / 2, VDD), (start + PULSE_WIDTH + EDGE / 2, 0.0)]
    out.append((t_end, 0.0))
    rsta = [(0.0, VDD)]
    rstb = [(0.0, VDD), (50e-9 - EDGE / 2, VDD), (50e-9 + EDGE / 2, 0.0)]
    for pulse, ramp in ((0, "a"), (1, "b"), (2, "a")):
        release = PULSES[pulse] + TREL[ramp]
        falling, rising = (rsta, rstb) if ramp == "a" else (rstb, rsta)
        falling += [(release - EDGE / 2, VDD), (release + EDGE / 2, 0.0)]
        rising += [(release - EDGE / 2, 0.0), (release + EDGE / 2, VDD)]
    rsta.append((t_end, 0.0))
    rstb.append((t_end, VDD))
    change = (PULSES[1] + 20e-9) if modei_early else (PULSES[2] + PULSE_WIDTH + T_MODEI)
    modei = [(0.0, VDD), (change - EDGE / 2, VDD), (change + EDGE / 2, 0.0), (t_end, 0.0)]
    waves = {"v(out)": np.array(out), "v(rsta)": np.array(rsta), "v(rstb)": np.array(rstb),
             "v(modei)": np.array(modei)}
    t = grid(t_end, [wave[:, 0] for wave in waves.values()])
    return t, {name: np.interp(t, wave[:, 0], wave[:, 1]) for name, wave in waves.items()}


# FILES

def grid(t_end, breakpoints):
    points = np.concatenate([np.arange(0.0, t_end, STEP), [t_end]] + list(breakpoints))
    return np.unique(np.round(points / 1e-16) * 1e-16)


def write(path, t, columns):
    lines = [" ".join(["time"] + list(columns))]
    values = np.column_stack([t] + list(columns.values()))
    lines += [" ".join(f"{x:.15e}" for x in row) for row in values]
    path.write_text("\n".join(lines) + "\n")
