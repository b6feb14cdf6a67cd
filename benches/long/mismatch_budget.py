"""Each block's share of the frequency sigma: osc_mc with mismatch drawn in one block only."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BLOCKS = ["vc_bias", "vc_timing", "vc_comp", "vc_tff"]
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "cap_cmim"}


def silence(cell_file):
    """Set mm_ok=0 on every kit device instance of a cell file."""
    lines = []
    for line in cell_file.read_text().splitlines():
        code = line.split(";")[0]
        tokens = code.split()
        if tokens and tokens[0][0] in "xX" and KIT_DEVICES & {t.lower() for t in tokens}:
            if re.search(r"\bmm_ok\s*=", code):
                raise SystemExit(f"{cell_file}: instance already sets mm_ok: {line}")
            line = code.rstrip() + " mm_ok=0" + (" ;" + line.split(";", 1)[1] if ";" in line else "")
        lines.append(line)
    cell_file.write_text("\n".join(lines) + "\n")


def run(block, samples, cores):
    copy = ROOT / "build" / "mismatch" / block
    if copy.exists():
        shutil.rmtree(copy)
    for folder in ("cells", "benches", "meas", "signoff"):
        shutil.copytree(ROOT / folder, copy / folder)
    for other in BLOCKS:
        if other != block:
            silence(copy / "cells" / f"{other}.spice")
    subprocess.run(["signoff", "sim", "signoff/vitalclock.toml", "osc_mc", "--corner", "tt",
                    "--schematic", "--samples", str(samples), "-j", str(cores),
                    "--out", "build/run"], cwd=copy, check=True)
    result = subprocess.run([sys.executable, "-m", "meas.mismatch", "build/run"], cwd=copy,
                            check=True, capture_output=True, text=True)
    print(f"--- mismatch in {block} only, {samples} samples, schematic, tt")
    print(result.stdout, end="")


def main(argv):
    samples = int(argv[1]) if len(argv) > 1 else 30
    cores = int(argv[2]) if len(argv) > 2 else 8
    for block in BLOCKS:
        run(block, samples, cores)


if __name__ == "__main__":
    main(sys.argv)
