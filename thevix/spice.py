"""Running ngspice in batch mode and reading what it writes."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
ERRORS = re.compile(r"^(error|.*\berror:|.*timestep too small|.*singular matrix|.*simulation\(s\) aborted"
                    r"|.*could not find a valid modelname|.*unknown subckt|.*no such file)", re.IGNORECASE)
# harmless lines that mention errors
BENIGN = re.compile(r"(reltol|abstol|vntol|errors? estimate|warning)", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def run(deck, folder, name="run"):
    """Write deck into folder, run it, and return the log; raise on any sign of failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                env=environment)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"{path} exited with {result.returncode}; see {log}")
    for line in text.splitlines():
        if ERRORS.match(line.strip()) and not BENIGN.search(line):
            raise SimulationError(f"{path}: {line.strip()}")
    return text


def figures(text):
    """Every 'name = number' line of a log, as a dict of lists in order."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1).lower(), []).append(float(match.group(2)))
    return found


def figure(text, name):
    """The one value printed under name; raise if it is missing or printed twice."""
    values = figures(text).get(name.lower(), [])
    if len(values) != 1:
        raise SimulationError(f"expected one value of {name}, found {len(values)}")
    return values[0]


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file (time, value pairs); returns time and the values."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} is not a wrdata table: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise SimulationError(f"{path} has shape {data.shape}, expected {2 * columns} columns")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds a value that is not finite")
    time = data[:, 0]
    return time, [data[:, 2 * index + 1] for index in range(columns)]
