#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# records.py  Sweeps recorded outside the sign-off run
# ----------------------------------------------------------------------------

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

REPO   = Path(__file__).resolve().parents[2]
CONFIG = "benches/records/records.toml"
OUT    = REPO / "build" / "records"
JOBS   = 2

# f0 against temperature
TRIM_TEMP = 27          # C, where itune is trimmed and then held
TEMPS     = [-20, 0, 27, 50, 85]
TARGET    = 400.0       # MHz

# THD at code 7: amplitude at 50 MHz, then frequency at full scale
THD_PEAKS = [0.025, 0.05, 0.075, 0.1]       # V per side, 100 to 400 mVppd
THD_FREQS = [20, 50, 100, 150]              # MHz, each a bench of records.toml
FULL_SCALE_PEAK = 0.05

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class RecordError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def read_figures(path, names):
    """Values printed by ngspice as 'name = value', for each of names."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise RecordError(f"{path}: {match.group(1)} = {match.group(2)} is not a number")
            if not math.isfinite(value):
                raise RecordError(f"{path}: {match.group(1)} is {value}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{path} prints no {', '.join(missing)}")
    return found


def one_log(folder, bench, name="run.log"):
    logs = sorted((Path(folder) / "spec" / bench).glob(f"*/{name}"))
    if len(logs) != 1:
        raise RecordError(f"{folder}: expected one run of {bench}, found {len(logs)}")
    return logs[0]


def drift_pct(f0_mhz, target=TARGET):
    return (f0_mhz / target - 1) * 100


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def simulate(bench, corner, out, at=(), name="run.log"):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(out)]
    for setting in at:
        command += ["--at", setting]
    result = subprocess.run(command, cwd=REPO, capture_output=True, text=True)
    (Path(out).parent / f"{Path(out).name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RecordError(f"{' '.join(command)} exited with {result.returncode}")
    return one_log(out, bench, name)


def f0_temp(corner):
    out = OUT / "f0_temp" / corner
    out.mkdir(parents=True, exist_ok=True)
    trim = read_figures(simulate("trim", corner, out / "trim", [f"temp={TRIM_TEMP}"]),
                        ["itune_ua", "f0_mhz"])
    itune = trim["itune_ua"]

    def hold(temp):
        log = simulate("f0_hold", corner, out / f"temp_{temp}",
                       [f"temp={temp}", f"itune={itune:.4f}u"])
        return temp, read_figures(log, ["f0_mhz"])["f0_mhz"]

    with ThreadPoolExecutor(JOBS) as pool:
        rows = list(pool.map(hold, TEMPS))
    lines = [f"corner {corner}, itune held at {itune:.3f} uA "
             f"(trimmed at {TRIM_TEMP} C to {trim['f0_mhz']:.2f} MHz)",
             "temp_c  f0_mhz  drift_pct"]
    lines += [f"{temp:6d}  {f0:6.1f}  {drift_pct(f0):+6.2f}" for temp, f0 in rows]
    return out, lines


def thd(corner):
    out = OUT / "thd" / corner
    out.mkdir(parents=True, exist_ok=True)
    points = [(50, peak) for peak in THD_PEAKS]
    points += [(freq, FULL_SCALE_PEAK) for freq in THD_FREQS if freq != 50]

    def run(point):
        freq, peak = point
        folder = out / f"f{freq}_p{peak * 1e3:.0f}"
        simulate(f"thd_f{freq}", corner, folder, [f"fthd={freq}e6", f"peak={peak}"])
        figures = read_figures(one_log(folder, f"thd_f{freq}", "post.log"),
                               ["thd_dbc", "thd_fund_mvpp"])
        return freq, peak, figures

    with ThreadPoolExecutor(JOBS) as pool:
        results = []
        for point in points:
            results.append(pool.submit(run, point))
        rows = []
        for point, future in zip(points, results):
            try:
                rows.append(future.result())
            except RecordError as error:
                rows.append((*point, error))
    lines = [f"corner {corner}, code 7, THD of the differential output",
             "freq_mhz  in_mvppd  out_mvpp  thd_dbc"]
    for freq, peak, figures in rows:
        if isinstance(figures, RecordError):
            lines.append(f"{freq:8d}  {peak * 4e3:8.0f}  failed: {figures}")
        else:
            lines.append(f"{freq:8d}  {peak * 4e3:8.0f}  {figures['thd_fund_mvpp']:8.2f}  "
                         f"{figures['thd_dbc']:7.1f}")
    return out, lines


def eye(corner):
    out = OUT / "eye" / corner
    out.mkdir(parents=True, exist_ok=True)
    names = [f"eye_code{code}_pct" for code in range(8)]
    log = simulate("model", corner, out / "model", name="command.log")
    figures = read_figures(log, names + ["eye_best_code", "itune_ua"])
    lines = [f"corner {corner}, model at the transistors' trim ({figures['itune_ua']:.2f} uA), "
             "PRBS7 at 1.25 Gb/s after two poles at 425 MHz",
             "code  eye_pct"]
    lines += [f"{code:4d}  {figures[name]:7.1f}" for code, name in enumerate(names)]
    lines.append(f"best code {figures['eye_best_code']:.0f}")
    return out, lines


SWEEPS = {"f0_temp": f0_temp, "thd": thd, "eye": eye}


def main(argv=None):
    parser = argparse.ArgumentParser(description="sweeps recorded outside the sign-off run")
    parser.add_argument("sweep", choices=sorted(SWEEPS))
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        out, lines = SWEEPS[args.sweep](args.corner)
    except RecordError as error:
        print(f"records.py: error: {error}", file=sys.stderr)
        return 1
    (out / f"{args.sweep}.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if not any("failed:" in line for line in lines) else 1


if __name__ == "__main__":
    sys.exit(main())
