# ----------------------------------------------------------------------------
# spice.py  ngspice runs and result files of the model bench
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"

FAILURES = re.compile(
    r"^\s*(?:error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error"
    r"|timestep too small|no such command|is not a valid .* line|^\s*undefined parameter"
    r"|unable to open|too (?:few|many) parameters for subcircuit|\bmeas\w*\b.*\bfailed\b"
    r"|no such vector|^\s*trim: no -90 degree crossing",
    re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.MULTILINE)


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def environment():
    """The caller's environment; signoff's start-up file loads the kit's models."""
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise BenchError("SPICE_USERINIT_DIR is not set, so ngspice would load no kit "
                         "models: run the bench through signoff")
    return dict(os.environ, PDK=KIT)


def start(deck_text, name, folder):
    """Write a deck and start ngspice on it in the background."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(deck_text)
    log = open(deck.with_suffix(".log"), "w")
    try:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=environment())
    except OSError as error:
        log.close()
        raise BenchError(f"cannot start ngspice: {error.strerror}")
    return process, log, deck


def finish(job):
    """Wait for a run; its log text, or an error naming the first failure."""
    process, log, deck = job
    returncode = process.wait()
    log.close()
    text = deck.with_suffix(".log").read_text(errors="replace")
    failure = FAILURES.search(text)
    if returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit code {returncode}"
        raise BenchError(f"ngspice failed on {deck.name} ({reason}), see {deck.with_suffix('.log')}")
    return text


def run(deck_text, name, folder):
    return finish(start(deck_text, name, folder))


def run_pair(first, second, folder):
    """Two decks side by side, each given as (text, name); both logs."""
    jobs = [start(text, name, folder) for text, name in (first, second)]
    results, errors = [], []
    for job in jobs:
        try:
            results.append(finish(job))
        except BenchError as error:
            errors.append(str(error))
    if errors:
        raise BenchError("; ".join(errors))
    return results


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------
def figures(log, names):
    """Values printed as 'name = number' in a log; each must be there, once, and finite."""
    found = {}
    for name, value in FIGURE.findall(log):
        found.setdefault(name.lower(), []).append(value)
    values = {}
    for name in names:
        printed = found.get(name.lower())
        if not printed:
            raise BenchError(f"the log holds no value of {name}")
        if len(set(printed)) > 1:
            raise BenchError(f"the log holds {len(printed)} differing values of {name}")
        try:
            value = float(printed[0])
        except ValueError:
            raise BenchError(f"{name} = {printed[0]!r} is not a number")
        if not math.isfinite(value):
            raise BenchError(f"{name} = {printed[0]} is not finite")
        values[name] = value
    return values


def read_table(path, names):
    """Complex vectors of an ngspice wrdata file (single scale, names on), by name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise BenchError(f"{path} was not written")
    if len(lines) < 3:
        raise BenchError(f"{path} holds no data")
    header = lines[0].lower().split()
    if not header or header[0] != "frequency" or len(header) % 2 != 1:
        raise BenchError(f"{path} is not a wrdata table of complex vectors")
    columns = {}
    for index in range(1, len(header), 2):
        if header[index] != header[index + 1]:
            raise BenchError(f"{path}: column {header[index]} has no imaginary part")
        columns[header[index]] = index
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BenchError(f"{path} holds a value that is not a number")
    if data.ndim != 2 or data.shape[1] != len(header):
        raise BenchError(f"{path} has rows of differing length")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds values that are not finite")

    table = {"frequency": data[:, 0]}
    for name in names:
        key = name.lower()
        if key not in columns:
            raise BenchError(f"{path} has no column {name}")
        table[key] = data[:, columns[key]] + 1j * data[:, columns[key] + 1]
    return table


def read_spectrum(path):
    """Frequency and density columns of a wrdata file of one real vector."""
    path = Path(path)
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError:
        raise BenchError(f"{path} was not written")
    if rows and not rows[0][0][0].isdigit() and rows[0][0][0] not in "+-.":
        rows = rows[1:]
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise BenchError(f"{path} holds a value that is not a number")
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != 2:
        raise BenchError(f"{path} is not a table of frequency and density")
    if not np.all(np.isfinite(data)) or np.any(data[:, 1] < 0):
        raise BenchError(f"{path} holds densities that are not finite and positive")
    return data[:, 0], data[:, 1]
