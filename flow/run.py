#!/usr/bin/env python3
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
TOOLS = ["make", "yosys", "openroad", "iverilog", "vvp"]


def fail(message):
    print(f"ctrl_flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, env=None, timeout=3600):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env,
                                timeout=timeout)
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        print("\n".join(text.splitlines()[-40:]), file=sys.stderr)
        fail(f"{' '.join(map(str, command[:2]))} ... exited with {result.returncode} (log {log})")
    return text


def find(pattern, text, what):
    match = re.search(pattern, text, re.MULTILINE)
    if not match:
        fail(f"no {what} in the output")
    return match


def main():
    # TOOLS AND KIT
    for tool in TOOLS:
        if shutil.which(tool) is None:
            fail(f"missing tool: {tool}")
    flow_home = os.environ.get("FLOW_HOME", "")
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not (Path(flow_home) / "Makefile").is_file():
        fail("FLOW_HOME does not hold the OpenROAD flow")
    cell_models = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    if not (cell_models / "sg13g2_stdcell.v").is_file():
        fail("missing kit: ihp-sg13g2 cell models under PDK_ROOT")
    model = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "model/vitalclock.sv"
    if not model.is_file():
        fail(f"missing model: {model}")

    # FLOW
    # Everything the flow writes stays in the work folder, the stray files of extraction too.
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")).resolve() / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    os.chdir(work)
    start = time.monotonic()
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW}/config.mk",
         f"WORK_HOME={work}", "NUM_CORES=2"], work / "make.log")
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {wall:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU")

    results = work / "results/ihp-sg13g2/vc_ctrl/base"
    reports = work / "reports/ihp-sg13g2/vc_ctrl/base"
    for name in ["6_final.odb", "6_final.sdc", "6_final.spef", "6_final.v"]:
        if not (results / name).is_file():
            fail(f"the flow left no {name}")
    env = dict(os.environ, CTRL_RESULTS=str(results), CTRL_REPORTS=str(reports))

    # TIMING
    libraries = Path(flow_home) / "platforms/ihp-sg13g2/lib"
    setup = []
    hold = []
    for corner, liberty in [("slow", "sg13g2_stdcell_slow_1p08V_125C.lib"),
                            ("fast", "sg13g2_stdcell_fast_1p32V_m40C.lib")]:
        env_corner = dict(env, CTRL_CORNER=corner, CTRL_LIBERTY=str(libraries / liberty))
        text = run(["openroad", "-no_init", "-exit", str(FLOW / "timing.tcl")],
                   work / f"timing_{corner}.log", env_corner)
        match = find(rf"^corner {corner} setup (\S+) hold (\S+)$", text, f"{corner} slack")
        setup.append(float(match.group(1)))
        hold.append(float(match.group(2)))
        print(f"{corner} corner, 5 % derate: setup slack {setup[-1]:.3f} ns, "
              f"hold slack {hold[-1]:.3f} ns")

    # ROUTING
    text = run(["openroad", "-no_init", "-exit", str(FLOW / "route.tcl")], work / "route.log", env)
    match = find(r"^route drc (\d+) antenna (\d+)$", text, "routing check")
    drc = int(match.group(1))
    antenna = int(match.group(2))
    print(f"final design: {drc} routing DRC violations, {antenna} antenna violations")

    # GATE-LEVEL BENCHES
    # The kit's cell models have zero delays, which is all these benches need.
    cells = [str(cell_models / "sg13g2_stdcell.v"), str(cell_models / "sg13g2_udp.v")]
    netlist = str(results / "6_final.v")
    benches = [("ctrl_reset_tb", [netlist, str(ROOT / "rtl/ctrl_reset_tb.sv")], "x_outputs"),
               ("ctrl_tb", [netlist, str(model), str(ROOT / "rtl/ctrl_tb.sv")], "failures")]
    for bench, sources, figure in benches:
        image = work / f"{bench}_gates.vvp"
        run(["iverilog", "-g2012", "-o", str(image)] + cells + sources,
            work / f"{bench}_gates_compile.log")
        text = run(["vvp", "-n", str(image)], work / f"{bench}_gates.log")
        count = int(find(rf"^{figure} = (\d+)$", text, f"{figure} from {bench} on gates").group(1))
        print(f"{bench} on the routed netlist: {figure} {count}")
        if count != 0:
            fail(f"{bench} fails on the routed netlist")

    print(f"setup_slack_ns = {min(setup):.3f}")
    print(f"hold_slack_ns = {min(hold):.3f}")
    print(f"violations = {drc + antenna}")


if __name__ == "__main__":
    main()
