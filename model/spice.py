"""ngspice runs and their printed figures"""

import math
import os
import re
import subprocess

import numpy as np

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|failed!|timestep too small|singular matrix",
                     re.IGNORECASE)


class SimulationError(Exception):
    pass


def deck_text(template, header, netlist, params=None):
    """A block deck: the template's title, the corner's header and cells, then its body."""
    with open(template) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].strip() or lines[0].startswith(("*", ".")):
        raise SimulationError(f"{template}: no title line")
    inserted = [f".include {header}", f".include {netlist}"]
    for name, value in (params or {}).items():
        inserted.append(f".param {name}={value}")
    return "\n".join([lines[0]] + inserted + lines[1:]) + "\n"


def run(text, folder, name, timeout=900):
    """Run one deck in batch mode in folder and return its log."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from error
    output = done.stdout + done.stderr
    with open(log, "w") as handle:
        handle.write(output)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {done.returncode}, see {log}")
    check_log(output, f"{name} ({log})")
    return output


def check_log(text, source):
    """Refuse a log that reports an error, a failed step or a failed measure."""
    for line in text.splitlines():
        if FAILURE.search(line):
            raise SimulationError(f"{source}: {line.strip()}")


def read_figures(text):
    """Every `name = value` line; a name printed twice keeps its last value."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def figure(figures, name, source="the log"):
    if name not in figures:
        raise SimulationError(f"no {name} in {source}")
    try:
        value = float(figures[name])
    except ValueError:
        raise SimulationError(f"unreadable {name} = {figures[name]} in {source}") from None
    if not math.isfinite(value):
        raise SimulationError(f"{name} = {figures[name]} in {source} is not finite")
    return value


def read_table(path, columns, rows=None):
    """A wrdata file written with wr_vecnames and wr_singlescale, as named columns; lines
    starting with * are notes."""
    if not os.path.isfile(path):
        raise SimulationError(f"{path}: no such table")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip() and not line.startswith("*")]
    if len(lines) < 2:
        raise SimulationError(f"{path}: no data rows")
    names = lines[0]
    missing = [name for name in columns if name not in names]
    if missing:
        raise SimulationError(f"{path}: no column {missing[0]}")
    try:
        data = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise SimulationError(f"{path}: unparsed row") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: non-finite value")
    if rows is not None and len(data) != rows:
        raise SimulationError(f"{path}: {len(data)} rows, expected {rows}")
    return {name: data[:, names.index(name)] for name in columns}
