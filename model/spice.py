# ============================================================================
# spice.py  ngspice runs and their printed figures
# ============================================================================
import math
import re
import subprocess
from pathlib import Path

import numpy as np

# Same simulator settings as the benches. Under another binning behaviour a
# multi-finger device takes another model bin (Ocosh design failures, 1).
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small"
                   r"|singular matrix|no such vector|could not find", re.IGNORECASE)


class SimulationError(Exception):
    pass


# ============================================================================
# Running
# ============================================================================
def write_spiceinit(folder):
    Path(folder, ".spiceinit").write_text(SPICEINIT)


def run(deck, folder):
    """Run one deck in batch mode and return its log; any error fails."""
    folder = Path(folder)
    deck = Path(deck)
    log = folder / (deck.stem + ".log")
    write_spiceinit(folder)
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(deck.resolve())], cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice exit {result.returncode}, see {log}")
    check_log(text, deck.name)
    return text


def check_log(text, name):
    for line in text.splitlines():
        if ERROR.search(line):
            raise SimulationError(f"{name}: {line.strip()}")


# ============================================================================
# Parsing
# ============================================================================
def figures(text):
    """Every 'name = value' line, the value as a float or, unparsed, as text."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        key, value = match.groups()
        try:
            values[key] = float(value)
        except ValueError:
            values[key] = value
    return values


def require(values, names, source):
    """The named figures, each printed as a finite number, or a failure."""
    found = []
    for name in names:
        if name not in values:
            raise SimulationError(f"{source}: no line '{name} = number'")
        value = values[name]
        if isinstance(value, str):
            raise SimulationError(f"{source}: unparsed value of {name}: {value!r}")
        if not math.isfinite(value):
            raise SimulationError(f"{source}: {name} is not finite")
        found.append(value)
    return found


def table(path, columns):
    """Numeric table written by wrdata with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimulationError(f"{path}: no rows")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != columns:
            raise SimulationError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a number: {line.strip()!r}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: a value is not finite")
    return data
