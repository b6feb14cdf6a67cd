import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
            / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

# ngspice keeps going after some failures, so its log is searched as well as its exit status
FAILURES = re.compile(r"\berror\b|aborted|timestep too small|singular matrix|"
                      r"no such vector|failed|could not find", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    """An ngspice run that failed, stopped early or printed an error."""


def compose(deck, folder, header, netlist, params=None, name=None):
    """Write a runnable copy of a bench deck into folder, with the corner's models and cells.

    The title line stays first. Relative .include paths are taken from the project's root, and
    params replaces the values of the deck's own .param lines.
    """
    deck = ROOT / deck
    if not deck.is_file():
        raise SimulationError(f"{deck}: deck not found")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SimulationError(f"{path}: not found")
    lines = deck.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{deck}: empty deck")

    params = dict(params or {})
    body = []
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            line = f".include {ROOT / words[1]}"
        if words and words[0].lower() == ".param":
            for key in list(params):
                line, count = re.subn(rf"(?<=\s){key}=\S+", f"{key}={params[key]}", line)
                if count:
                    params.pop(key)
        body.append(line)
    if params:
        raise SimulationError(f"{deck.name}: no .param {', '.join(params)}")

    heading = [lines[0], f".include {header}", f".include {netlist}"]
    # the kit's standard cells, unless the netlist brings them
    kit_cells = re.compile(r"^\.subckt\s+sg13g2_", re.IGNORECASE | re.MULTILINE)
    if not kit_cells.search(Path(netlist).read_text()):
        heading.append(f".include {STDCELLS}")

    target = Path(folder) / (name or deck.name)
    target.write_text("\n".join(heading + body) + "\n")
    return target


def start(deck_path):
    """Start ngspice on a composed deck in its own folder, logging to NAME.log."""
    deck_path = Path(deck_path)
    log = deck_path.with_suffix(".log")
    handle = open(log, "w")
    process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                               stdout=handle, stderr=subprocess.STDOUT)
    return process, handle, log


def finish(job):
    """Wait for a run, check it and return its figures and its CPU seconds."""
    process, handle, log = job
    _, raw_status, usage = os.wait4(process.pid, 0)
    status = os.waitstatus_to_exitcode(raw_status)
    process.returncode = status
    handle.close()
    cpu = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    if status != 0:
        raise SimulationError(f"{log.name}: ngspice exited with status {status}")
    bad = [line.strip() for line in text.splitlines() if FAILURES.search(line)]
    if bad:
        raise SimulationError(f"{log.name}: {bad[0]}")
    return figures(text), cpu


def stop(job):
    process, handle, _ = job
    process.kill()
    process.wait()
    handle.close()


def run(deck_path):
    return finish(start(deck_path))


def figures(text):
    """The "name = number" lines of a log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found
