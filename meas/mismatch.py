import re
import sys
from pathlib import Path

import numpy as np
from scipy import stats

from .waveform import MeasurementError

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
DUTY_LOW, DUTY_HIGH = 47.0, 53.0


def sample_figures(folder, bench="osc_mc"):
    """Figures printed by the post script of every sample run of one bench."""
    logs = sorted(Path(folder).glob(f"spec/{bench}/**/post.log"))
    if not logs:
        raise MeasurementError(f"{folder}: no post.log of bench {bench}")
    samples = []
    for log in logs:
        figures = {}
        for line in log.read_text().splitlines():
            match = FIGURE.match(line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise MeasurementError(f"{log}: unreadable figure {line.strip()!r}")
        if "f_mhz" not in figures:
            raise MeasurementError(f"{log}: no f_mhz")
        samples.append(figures)
    return samples


def summary(samples, confidence=0.95):
    """Frequency sigma over mean with its confidence interval, and the duty cycle's spread."""
    f = np.array([s["f_mhz"] for s in samples])
    if len(f) < 3:
        raise MeasurementError(f"{len(f)} samples, need at least 3")
    n = len(f)
    sigma = np.std(f, ddof=1)
    low_q, high_q = stats.chi2.ppf([(1 + confidence) / 2, (1 - confidence) / 2], n - 1)
    figures = {
        "samples": n,
        "f_mean_mhz": float(np.mean(f)),
        "fsigma_pct": float(100 * sigma / np.mean(f)),
        "fsigma_low_pct": float(100 * sigma * np.sqrt((n - 1) / low_q) / np.mean(f)),
        "fsigma_high_pct": float(100 * sigma * np.sqrt((n - 1) / high_q) / np.mean(f)),
    }
    if all("duty_pct" in s for s in samples):
        duty = np.array([s["duty_pct"] for s in samples])
        spread = 3 * np.std(duty, ddof=1)
        figures.update({
            "duty_mean_pct": float(np.mean(duty)),
            "duty_3sigma_low_pct": float(np.mean(duty) - spread),
            "duty_3sigma_high_pct": float(np.mean(duty) + spread),
            "duty_min_pct": float(np.min(duty)),
            "duty_max_pct": float(np.max(duty)),
            "duty_ok": float(np.mean(duty) - spread >= DUTY_LOW and np.mean(duty) + spread <= DUTY_HIGH),
        })
    return figures


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m meas.mismatch RUN_FOLDER")
    try:
        figures = summary(sample_figures(argv[1]))
    except MeasurementError as error:
        raise SystemExit(f"meas.mismatch: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
