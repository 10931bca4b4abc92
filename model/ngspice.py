import re
import resource
import subprocess
from pathlib import Path

import numpy as np

# A hang guard, far above the longest run; a run that reaches it fails.
TIMEOUT_S = 900

SPICEINIT = """set num_threads=1
set wr_singlescale
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# Lines that void a run. ngspice keeps going after a failed measure and prints the
# vector's old value, so a failed measure must be caught here.
FAILURE_LINE = re.compile(r"error|fatal|failed|aborted|out of interval|no such vector|not available|"
                          r"timestep too small|singular",
                          re.IGNORECASE)


class SimulationError(Exception):
    pass


# CPU seconds of every run, by deck name, for the run's own record
CPU_SECONDS = {}


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def write_spiceinit(folder):
    Path(folder, ".spiceinit").write_text(SPICEINIT)


def run_deck(folder, name, text):
    """Write NAME.sp in FOLDER, run ngspice on it there, and return its log."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    started = children_cpu()
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed")
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {TIMEOUT_S} s")
    CPU_SECONDS[name] = children_cpu() - started
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    check_log(output, name)
    return output


def check_log(output, name):
    for line in output.splitlines():
        if FAILURE_LINE.search(line):
            raise SimulationError(f"{name}: {line.strip()}")


def read_figures(output, names, name="run"):
    """The printed 'name = value' figures of a log, each of NAMES exactly once."""
    found = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        key, text = match.groups()
        if key in found:
            raise SimulationError(f"{name}: {key} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"{name}: {key} is not a number: {text!r}")
        if not np.isfinite(value):
            raise SimulationError(f"{name}: {key} is not finite")
        found[key] = value
    missing = [key for key in names if key not in found]
    if missing:
        raise SimulationError(f"{name}: no figure for {', '.join(missing)}")
    return found


def read_table(path, columns):
    """A wrdata file (written with wr_singlescale) of COLUMNS vectors against one sweep."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a row of numbers: {line.strip()!r}")
        if len(values) != columns + 1:
            raise SimulationError(f"{path}:{number}: {len(values)} numbers, {columns + 1} expected")
        rows.append(values)
    if len(rows) < 2:
        raise SimulationError(f"{path}: {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: values that are not finite")
    return data[:, 0], data[:, 1:]
