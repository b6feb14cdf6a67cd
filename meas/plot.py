import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from .waveform import crossings, read_wrdata

SHOWN_PERIODS = 3


def window(t, clk, level, t_from):
    edges = crossings(t, clk, level, "rise")
    edges = edges[edges > t_from]
    if len(edges) < SHOWN_PERIODS + 1:
        raise SystemExit(f"plot: fewer than {SHOWN_PERIODS} periods after {t_from * 1e6:.1f} us")
    return edges[0], edges[SHOWN_PERIODS]


def main(data, image):
    t, columns = read_wrdata(data)
    columns = {key.lower(): value for key, value in columns.items()}
    clk = columns["v(clk)"]
    mode = columns["v(xh.mode)"]
    vdd = float(columns["v(xh.en)"].max())
    mode_fall = crossings(t, mode, vdd / 2, "fall")[0]

    figure, axes = plt.subplots(1, 2, figsize=(8, 3), dpi=100)
    panels = [("performance mode", mode_fall - 1.2e-6), ("voice-detect mode", t[-1] - 5.8e-6)]
    for axis, (title, t_from) in zip(axes, panels):
        start, stop = window(t, clk, vdd / 2, t_from)
        shown = (t >= start) & (t <= stop)
        scale = 1e6
        axis.plot((t[shown] - start) * scale, clk[shown], label="CLK", linewidth=1)
        axis.plot((t[shown] - start) * scale, columns["v(xh.xdut.rampa)"][shown], label="RAMPA", linewidth=1)
        axis.plot((t[shown] - start) * scale, columns["v(xh.xdut.rampb)"][shown], label="RAMPB", linewidth=1)
        axis.plot((t[shown] - start) * scale, columns["v(xh.xdut.vrefc)"][shown], label="VREFC", linewidth=1)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time (us)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("V", fontsize=8)
    axes[1].legend(fontsize=7, loc="upper right")
    figure.suptitle("osc bench at tt (1.2 V, 27 C), vc_comp and vc_timing extracted, from signoff run", fontsize=9)
    figure.tight_layout()
    Path(image).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(image)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m meas.plot DATA IMAGE")
    main(sys.argv[1], sys.argv[2])
