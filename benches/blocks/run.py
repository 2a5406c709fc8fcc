#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py  Block benches over corners and tune currents
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import os
import re
import shutil
import struct
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

REPO    = Path(__file__).resolve().parents[2]
BENCHES = REPO / "benches" / "blocks"
BUILD   = REPO / "build" / "blocks"
KIT     = "ihp-sg13g2"

ITUNE_UA    = [20, 35, 50, 100, 150, 200]
MAX_JOBS    = 3
RUN_TIMEOUT = 900               # s

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
SLOW = dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", dio="dio_ss")
FAST = dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", dio="dio_ff")
TYP  = dict(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ", dio="dio_tt")

CORNERS = {
    "tt":        dict(TYP,  vsup=2.50, temp=27,  vdig=1.20),
    "slow_cold": dict(SLOW, vsup=2.25, temp=-20, vdig=1.08),
    "slow_hot":  dict(SLOW, vsup=2.25, temp=85,  vdig=1.08),
    "fast_cold": dict(FAST, vsup=2.75, temp=-20, vdig=1.32),
    "fast_hot":  dict(FAST, vsup=2.75, temp=85,  vdig=1.32),
}

# Crossings of the ranges: slow MOS cold at low supply with typical passives,
# fast MOS hot at low supply, and each MOS corner against the other passives.
CROSSINGS = {
    "ss_cold_typ":  dict(TYP,  mos="mos_ss", dio="dio_ss", vsup=2.25, temp=-20, vdig=1.08),
    "ff_hot_low":   dict(FAST, vsup=2.25, temp=85,  vdig=1.08),
    "ss_bcs":       dict(FAST, mos="mos_ss", dio="dio_ss", vsup=2.25, temp=-20, vdig=1.08),
    "ff_wcs":       dict(SLOW, mos="mos_ff", dio="dio_ff", vsup=2.75, temp=85,  vdig=1.32),
}

# Solver settings, tried in turn on a run whose operating point fails
SOLVERS = {"sparse":         "",
           "klu":            ".option klu",
           "sparse_gmin3":   ".option gminfactor=3",
           "klu_gmin3":      ".option klu gminfactor=3"}

# Power-up that gives the nodesets of a run no setting solves from zero
POWERUP_TRAN = "tran 5n 1.5u"
POWERUP_RAW  = "powerup.raw"

LIBRARIES = [("cornerMOSlv.lib", "mos"), ("cornerMOShv.lib", "mos"), ("cornerRES.lib", "res"),
             ("cornerCAP.lib", "cap"), ("cornerHBT.lib", "hbt"), ("cornerDIO.lib", "dio")]

# ----------------------------------------------------------------------------
# Log parsing
# ----------------------------------------------------------------------------
FIGURE_LINE = re.compile(r"^([A-Za-z]\w*) = (\S+)\s*$")
CHECK_LINE  = re.compile(r"^check ([A-Za-z]\w*) (pass|FAIL)\b")
NO_SOLUTION = re.compile(r"simulation\(s\) aborted|stopped: no solution|transient op started",
                         re.IGNORECASE)
FAILURES    = re.compile(r"\berror\b|aborted|timestep too small|transient op started"
                         r"|iteration limit reached|matrix is singular"
                         r"|no such command|stopped:", re.IGNORECASE)


def read_limits(deck_text):
    """Figure names and bounds from the deck's 'set limits = ( ... )' table."""
    lines = deck_text.splitlines()
    words = []
    inside = False
    for line in lines:
        text = line.strip()
        if not inside:
            if re.match(r"set\s+limits\s*=\s*\(", text):
                inside = True
                text = text.split("(", 1)[1]
            else:
                continue
        elif text.startswith("+"):
            text = text[1:]
        elif text.startswith("*") or not text:
            continue
        else:
            break
        closed = ")" in text
        words += text.split(")")[0].split()
        if closed:
            break
    if len(words) % 3:
        raise ValueError("limits table is not a list of name, lowest, highest")
    limits = {}
    for index in range(0, len(words), 3):
        name, low, high = words[index:index + 3]
        limits[name] = (float(low), float(high))
    return limits


def parse_number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return None if math.isnan(value) or math.isinf(value) else value


def parse_log(text, limits):
    """Figures, passed checks and problems of one run."""
    figures = {}
    checks = {}
    problems = []
    for line in text.splitlines():
        figure = FIGURE_LINE.match(line.strip())
        if figure and figure.group(1) in limits:
            figures[figure.group(1)] = parse_number(figure.group(2))
            continue
        check = CHECK_LINE.match(line.strip())
        if check:
            checks[check.group(1)] = check.group(2) == "pass"
            continue
        if FAILURES.search(line):
            problems.append(line.strip())

    for name, (low, high) in limits.items():
        value = figures.get(name)
        if name not in figures:
            problems.append(f"{name}: no figure")
        elif value is None:
            problems.append(f"{name}: not a number")
        elif name not in checks:
            problems.append(f"{name}: no check")
        elif checks[name] != (low <= value <= high):
            problems.append(f"{name}: check line disagrees with the limits")
    return figures, checks, problems


def failed_checks(figures, checks, limits):
    return [name for name in limits
            if figures.get(name) is None or not checks.get(name, False)]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def header(corner, values, itune_ua, solver):
    models = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice" / "models"
    lines = ["*" + "=" * 78,
             f"* corner.sp  {corner} at itune {itune_ua} uA",
             "*" + "=" * 78]
    lines += [f".lib {models / name} {values[key]}" for name, key in LIBRARIES]
    lines += [f".param vsup={values['vsup']} vdig={values['vdig']} itune_ua={itune_ua}",
              f".temp {values['temp']}"]
    lines += [SOLVERS[solver], ""] if SOLVERS[solver] else [""]
    return "\n".join(lines)


def powerup_deck(deck_text, deck_folder):
    """The bench's netlist with its supply ramp as the only analysis."""
    netlist = deck_text[:deck_text.index(".control")]
    lines = []
    for line in netlist.splitlines():
        include = re.match(r"\.include\s+(\S+)\s*$", line.strip(), re.IGNORECASE)
        if include and (deck_folder / include.group(1)).exists():
            line = f".include {(deck_folder / include.group(1)).resolve()}"
        lines.append(line)
    params = set(re.findall(r"\b(\w+)=", " ".join(line for line in lines
                                                    if line.lower().startswith(".param"))))
    control = [".control", "set num_threads=1", "option rshunt=1e12 interp"]
    control += [f"alterparam {name}" for name in ("ramp=1", "open=0") if name.split("=")[0] in params]
    control += ["reset", POWERUP_TRAN, f"write {POWERUP_RAW}", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def read_last_point(raw):
    """Node names and their values at the last point of a binary ngspice raw file."""
    head, _, body = raw.partition(b"Binary:\n")
    text = head.decode(errors="replace")
    count = int(re.search(r"No\. Variables:\s*(\d+)", text).group(1))
    points = int(re.search(r"No\. Points:\s*(\d+)", text).group(1))
    names = [line.split()[1] for line in text.split("\nVariables:", 1)[1].strip().splitlines()[:count]]
    if points < 1 or len(body) < 8 * count * points:
        return {}
    values = struct.unpack(f"<{count}d", body[8 * count * (points - 1):8 * count * points])
    return dict(zip(names, values))


def nodesets(state):
    """Nodeset lines for every node voltage of a state, branch currents left out."""
    lines = []
    for name, value in state.items():
        node = re.fullmatch(r"v\((.+)\)", name)
        if node and "#" not in name and math.isfinite(value):
            lines.append(f".nodeset v({node.group(1)})={value:.6e}")
    return lines


def powerup_hints(deck, folder):
    (folder / "powerup.sp").write_text(powerup_deck(deck.read_text(), deck.parent))
    text, code = simulate(folder / "powerup.sp", folder)
    (folder / "ngspice_powerup.log").write_text(text)
    raw = folder / POWERUP_RAW
    if code != 0 or not raw.exists():
        return []
    state = read_last_point(raw.read_bytes())
    raw.unlink()
    return nodesets(state)


def simulate(deck, folder):
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                timeout=RUN_TIMEOUT, env=dict(os.environ, PDK=KIT))
        return result.stdout, result.returncode
    except subprocess.TimeoutExpired as timeout:
        text = timeout.stdout or ""
        return (text.decode(errors="replace") if isinstance(text, bytes) else text), None


def run_one(job):
    deck, corner, values, itune_ua = job
    folder = BUILD / f"{deck.stem}_{corner}_itune{itune_ua}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice" / ".spiceinit",
                folder / ".spiceinit")

    # Newton and gmin stepping on these circuits are chaotic: a point that one
    # setting misses, another finds. A run that the first setting cannot solve
    # from zero takes node hints from its own supply ramp, never from typical
    # levels, and the other settings from zero come last.
    attempts = [("sparse", False)] + [(solver, True) for solver in SOLVERS] \
             + [(solver, False) for solver in SOLVERS if solver != "sparse"]
    hints = None
    for setting, hinted in attempts:
        if hinted and hints is None:
            hints = powerup_hints(deck, folder)
        if hinted and not hints:
            continue
        solver = setting + ("_powerup" if hinted else "")
        lines  = header(corner, values, itune_ua, setting)
        (folder / "corner.sp").write_text(lines + ("\n".join(hints) + "\n" if hinted else ""))
        text, code = simulate(deck, folder)
        (folder / f"ngspice_{solver}.log").write_text(text)
        if not NO_SOLUTION.search(text):
            break

    try:
        limits = read_limits(deck.read_text())
    except ValueError as error:
        limits = {}
        problems = [f"{deck.name}: {error}"]
    else:
        problems = [] if limits else [f"{deck.name}: no limits table"]
    figures, checks, found = parse_log(text, limits)
    problems += found
    if code is None:
        problems.insert(0, f"stopped after {RUN_TIMEOUT} s")
    elif code != 0:
        problems.insert(0, f"ngspice exit status {code}")
    return dict(deck=deck.stem, corner=corner, itune=itune_ua, solver=solver,
                limits=limits, figures=figures, checks=checks, problems=problems,
                failed=failed_checks(figures, checks, limits), folder=folder)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def span(values):
    values = [value for value in values if value is not None]
    if not values:
        return "-"
    low, high = min(values), max(values)
    if f"{low:.4g}" == f"{high:.4g}":
        return f"{low:.4g}"
    return f"{low:.4g}..{high:.4g}"


def report(results, corners, started, table_name):
    decks = sorted({result["deck"] for result in results})
    print()
    print(f"{'bench':<20} {'figure':<28} {'limits':<16}"
          + "".join(f" {corner:<22}" for corner in corners) + " result")
    for deck in decks:
        runs = [result for result in results if result["deck"] == deck]
        for name, (low, high) in runs[0]["limits"].items():
            cells = []
            failures = 0
            for corner in corners:
                here = [run for run in runs if run["corner"] == corner]
                bad = sum(name in run["failed"] for run in here)
                failures += bad
                mark = f" x{bad}" if bad else ""
                cells.append(span([run["figures"].get(name) for run in here]) + mark)
            print(f"{deck:<20} {name:<28} {f'{low:g}..{high:g}':<16}"
                  + "".join(f" {cell:<22}" for cell in cells)
                  + (" FAIL" if failures else " pass"))
        print()

    print("Failed checks and runs")
    bad_runs = 0
    for result in sorted(results, key=lambda r: (r["deck"], list(corners).index(r["corner"]),
                                                 r["itune"])):
        if not (result["failed"] or result["problems"]):
            continue
        bad_runs += 1
        where = f"{result['deck']} {result['corner']} itune {result['itune']} uA"
        for name in result["failed"]:
            low, high = result["limits"][name]
            value = result["figures"].get(name)
            shown = "none" if value is None else f"{value:.4g}"
            print(f"  {where}: {name} = {shown}, limits {low:g} {high:g}")
        for problem in result["problems"][:5]:
            print(f"  {where}: {problem}")
    if not bad_runs:
        print("  none")

    with open(BUILD / table_name, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["bench", "corner", "itune_ua", "solver", "figure", "value", "low", "high",
                         "result"])
        for result in results:
            for name, (low, high) in result["limits"].items():
                value = result["figures"].get(name)
                writer.writerow([result["deck"], result["corner"], result["itune"], result["solver"], name,
                                 "" if value is None else f"{value:.6g}", low, high,
                                 "FAIL" if name in result["failed"] else "pass"])

    passed = len(results) - bad_runs
    retried = sum(result["solver"] != "sparse" for result in results)
    minutes = (time.monotonic() - started) / 60
    print(f"\n{passed} of {len(results)} runs passed ({retried} needed a second solver setting), "
          f"{minutes:.1f} min, figures in {BUILD / table_name}")
    return bad_runs == 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the block benches.")
    parser.add_argument("--crossings", action="store_true", help="run the range crossings")
    parser.add_argument("--bench", action="append", help="bench name, repeatable")
    parser.add_argument("--corner", action="append", help="corner name, repeatable")
    parser.add_argument("--itune", action="append", type=int, help="itune in uA, repeatable")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help="ngspice runs at once, up to 3")
    options = parser.parse_args(argv)

    if not os.environ.get("PDK_ROOT"):
        sys.exit("PDK_ROOT is not set")
    if not shutil.which("ngspice"):
        sys.exit("ngspice is not on PATH")

    corners = CROSSINGS if options.crossings else CORNERS
    if options.corner:
        unknown = set(options.corner) - set(corners)
        if unknown:
            parser.error(f"unknown corner {', '.join(sorted(unknown))}")
        corners = {name: corners[name] for name in options.corner}
    decks = sorted(BENCHES.glob("*_check.sp"))
    if options.bench:
        decks = [deck for deck in decks if deck.stem in options.bench]
    if not decks:
        sys.exit("no bench selected")
    itunes = options.itune or ITUNE_UA

    jobs = [(deck, corner, values, itune)
            for deck in decks for corner, values in corners.items() for itune in itunes]
    started = time.monotonic()
    BUILD.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=max(1, min(options.jobs, MAX_JOBS))) as pool:
        results = list(pool.map(run_one, jobs))
    table_name = "crossings.csv" if options.crossings else "corners.csv"
    return 0 if report(results, list(corners), started, table_name) else 1


if __name__ == "__main__":
    sys.exit(main())
