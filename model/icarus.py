import subprocess
from pathlib import Path

from .spice import ROOT, figures

MODEL = ROOT / "model" / "vitalclock.sv"


class ModelError(RuntimeError):
    """An Icarus run of the model that failed or printed no result."""


def write_parameters(parameters, path):
    lines = [f"    .{name}({float(value)!r})" for name, value in parameters.items()]
    Path(path).write_text(",\n".join(lines) + "\n")


def simulate(bench, folder, parameters, expected, plusargs=()):
    """Compile the model with a bench that includes figures.svh, run it and return its figures."""
    folder = Path(folder)
    write_parameters(parameters, folder / "figures.svh")
    binary = folder / (Path(bench).stem + ".vvp")
    log = folder / (Path(bench).stem + ".log")
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-I", str(folder), "-o", str(binary), str(MODEL),
         str(ROOT / bench)], capture_output=True, text=True)
    if compile_run.returncode != 0 or compile_run.stderr.strip():
        log.write_text(compile_run.stdout + compile_run.stderr)
        raise ModelError(f"iverilog: {(compile_run.stderr or compile_run.stdout).strip()}")
    run = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "ERROR" in run.stdout or "FATAL" in run.stderr + run.stdout:
        raise ModelError(f"{log.name}: the model run failed")
    found = figures(run.stdout)
    missing = [name for name in expected if name not in found]
    if missing:
        raise ModelError(f"{log.name}: no {', '.join(missing)}")
    return found
