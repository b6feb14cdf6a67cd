#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"


def fail(message):
    print(f"ctrl_tb: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, timeout=1800)
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        print("\n".join(text.splitlines()[-40:]), file=sys.stderr)
        fail(f"{command[0]} exited with {result.returncode} (log {log})")
    return text


def simulate(name, sources, figure, work):
    image = work / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image)]
    run(command + [str(source) for source in sources], work / f"{name}_compile.log")
    text = run(["vvp", "-n", str(image)], work / f"{name}.log")
    match = re.search(rf"^{figure} = (\d+)$", text, re.MULTILINE)
    if not match:
        fail(f"{name} printed no {figure}")
    return text, int(match.group(1))


def main():
    for tool in ["iverilog", "vvp"]:
        if shutil.which(tool) is None:
            fail(f"missing tool: {tool}")
    model = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "model/vitalclock.sv"
    if not model.is_file():
        fail(f"missing model: {model}")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/ctrl_tb")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # SELF-CHECKING BENCH ON THE MODEL
    text, failures = simulate("ctrl_tb", [model, RTL / "vc_ctrl.sv", RTL / "ctrl_tb.sv"],
                              "failures", work)
    for line in text.splitlines():
        if line.startswith(("FAIL", "counts", "READY", "MODE", "rising")):
            print(line)

    # RESET TEST
    text, x_outputs = simulate("ctrl_reset_tb", [RTL / "vc_ctrl.sv", RTL / "ctrl_reset_tb.sv"],
                               "x_outputs", work)
    for line in text.splitlines():
        if line.startswith(("READY", "samples")):
            print(line)

    print(f"failures = {failures}")
    print(f"x_outputs = {x_outputs}")


if __name__ == "__main__":
    main()
