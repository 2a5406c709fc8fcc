#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vce.py  Largest npn13G2 collector-emitter voltage over stress scenarios
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[1]

# ----------------------------------------------------------------------------
# Bench values
# ----------------------------------------------------------------------------
KIT              = "ihp-sg13g2"
DEVICE           = "npn13g2"
DEVICE_PORTS     = 4            # c b e bn
TOP_SUBCKT       = "biquad"
TOP_INSTANCE     = "xdut"
TOP_NODES        = ["inp", "inn", "outp", "outn", "b0", "b1", "b2",
                    "itune", "iref", "vdd", "0"]

VCM              = 1.45         # V
SIGNAL_PEAK      = 0.05         # V per side, 200 mVppd
SOURCE_OHMS      = 50
SUPPLY_OHMS      = 1
CODE_OHMS        = 1e3
SHUNT_OHMS       = 100e6        # Ohm, each bias pin to ground
OUTPUT_LOAD      = 100e-15      # F per side
EDGE             = 100e-12      # s
IREF             = 50e-6        # A
ITUNE_DEFAULT_UA = 50.0
SUPPLY_RAMP      = 100e-9       # s
SLOW_RAMPS       = {"ramp_1us": 1e-6, "ramp_10us": 10e-6}   # s
RAMP_SETTLE      = 1e-6         # s, run on after a slow ramp ends
RAMP_STEPS       = 1000         # largest step of a slow ramp is its length over this,
RAMP_STEP_MAX    = 1e-9         # s, and at most this
BIAS_RAMP        = 100e-9       # s
SETTLE           = 500e-9       # s, power-up before a signal scenario (start-up settles within 100 ns of the ramp)

GROUND           = {"0", "gnd"}
NGSPICE_FAILURES = re.compile(r"\berror\b|timestep too small|simulation\(s\) aborted",
                              re.IGNORECASE)


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------
def logical_lines(path, seen=(), expand=True):
    """Statements of a SPICE file and its includes, as (place, text)."""
    path = Path(path)
    if path.resolve() in seen:
        raise BenchError(f"{path} includes itself")
    try:
        raw = path.read_text()
    except FileNotFoundError:
        raise BenchError(f"{path} does not exist")
    except UnicodeDecodeError:
        raise BenchError(f"{path} is not a text file")
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    if "\0" in raw:
        raise BenchError(f"{path} is not a text file")

    statements = []
    in_control = False
    for number, line in enumerate(raw.splitlines(), start=1):
        place = f"{path}:{number}"
        text = strip_comment(line).strip()
        if not text:
            continue
        lower = text.lower()

        # Control blocks hold commands, not circuit
        if in_control:
            in_control = not lower.startswith(".endc")
            continue
        if lower.startswith(".control"):
            in_control = True
            continue

        if text.startswith("+"):
            if not statements:
                raise BenchError(f"{place}: continuation line with nothing to continue")
            statements[-1] = (statements[-1][0], statements[-1][1] + " " + text[1:])
            continue
        if re.match(r"\.end\b", lower):
            break
        statements.append((place, text))

    if not expand:
        return statements

    # Includes are expanded in place, like the simulator does
    expanded = []
    for place, text in statements:
        words = text.split()
        if words[0].lower() in (".include", ".inc"):
            if len(words) < 2:
                raise BenchError(f"{place}: .include without a file")
            target = locate(words[1].strip("'\""), path.parent, place)
            expanded += logical_lines(target, seen + (path.resolve(),))
        else:
            expanded.append((place, text))
    return expanded


def strip_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    line = line.split(";", 1)[0]
    return re.split(r"(?:^|\s)\$", line, maxsplit=1)[0]


def locate(name, folder, place):
    name = os.path.expandvars(name)
    for candidate in (folder / name, Path(name)):
        if candidate.is_file():
            return candidate
    raise BenchError(f"{place}: included file {name} not found")


def tokens(text):
    """Words of a statement, with 'a = b' joined and {..} or '..' kept whole."""
    words = re.findall(r"\{[^}]*\}|'[^']*'|\"[^\"]*\"|=|[^\s={'\"]+", text)
    joined = []
    for word in words:
        if joined and (word == "=" or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    return joined


def read_subckts(files):
    """Subckt definitions of the files, in order; the first one of a name wins."""
    subckts = {}
    globals_ = set()
    differing = []
    current = None
    for path in files:
        for place, text in logical_lines(path):
            words = tokens(text)
            keyword = words[0].lower()

            if keyword == ".subckt":
                if current:
                    raise BenchError(f"{place}: .subckt inside .subckt {current['name']}")
                if len(words) < 2:
                    raise BenchError(f"{place}: .subckt without a name")
                ports = []
                for word in words[2:]:
                    if "=" in word or word.lower() == "params:":
                        break
                    ports.append(word.lower())
                current = {"name": words[1].lower(), "ports": ports,
                           "instances": [], "body": [ports], "place": place}

            elif keyword == ".ends":
                if not current:
                    raise BenchError(f"{place}: .ends without .subckt")
                first = subckts.setdefault(current["name"], current)
                if first is not current and first["body"] != current["body"]:
                    differing.append((current["name"], first["place"], current["place"]))
                current = None

            elif keyword == ".global":
                globals_.update(word.lower() for word in words[1:])

            elif keyword.startswith("."):
                continue

            elif not current:
                raise BenchError(f"{place}: element {words[0]} outside any .subckt")

            else:
                current["body"].append(" ".join(words).lower())
                if keyword.startswith("x"):
                    current["instances"].append(instance(words, place))

        if current:
            raise BenchError(f"{current['place']}: .subckt {current['name']} has no .ends")

    for name, kept, ignored in differing:
        print(f"note: subckt {name} of {kept} is used, the one of {ignored} is ignored",
              file=sys.stderr)
    return subckts, globals_


def instance(words, place):
    fields = [word.lower() for word in words if "=" not in word and word.lower() != "params:"]
    if len(fields) < 2:
        raise BenchError(f"{place}: instance {words[0]} names no subckt")
    return {"name": fields[0], "nodes": fields[1:-1], "subckt": fields[-1], "place": place}


def kit_subckts(model_folders):
    names = set()
    for folder in model_folders:
        for path in sorted(folder.glob("*.lib")):
            text = path.read_text(errors="replace")
            names.update(name.lower() for name in
                         re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))
    return names


def model_folders(header):
    """Folders of the model files named by the corner header."""
    folders = []
    for place, text in logical_lines(header, expand=False):
        words = text.split()
        if words[0].lower() in (".lib", ".include", ".inc") and len(words) > 1:
            folder = Path(os.path.expandvars(words[1].strip("'\""))).parent
            if folder.is_dir() and folder not in folders:
                folders.append(folder)
    return folders


# ----------------------------------------------------------------------------
# Flattening
# ----------------------------------------------------------------------------
def find_devices(subckts, kit_names, globals_=(), top=TOP_SUBCKT,
                 instance_name=TOP_INSTANCE, top_nodes=TOP_NODES):
    """Every npn13G2 below the top instance as (path, collector, emitter)."""
    devices = []

    def walk(name, path, nets, stack, place):
        definition = subckts[name]
        if len(definition["ports"]) != len(nets):
            raise BenchError(f"{place}: {path} connects {len(nets)} nodes to subckt "
                             f"{name}, which has {len(definition['ports'])}")
        ports = dict(zip(definition["ports"], nets))

        def full_name(net):
            if net in GROUND:
                return "0"
            if net in globals_:
                return net
            return ports.get(net, f"{path}.{net}")

        for item in definition["instances"]:
            child = f"{path}.{item['name']}"
            nodes = [full_name(net) for net in item["nodes"]]
            target = item["subckt"]
            if target == DEVICE:
                if len(nodes) != DEVICE_PORTS:
                    raise BenchError(f"{item['place']}: {child} gives npn13G2 "
                                     f"{len(nodes)} nodes, it has {DEVICE_PORTS}")
                devices.append((child, nodes[0], nodes[2]))
            elif target in subckts:
                if target in stack:
                    raise BenchError(f"{item['place']}: subckt {target} contains itself")
                walk(target, child, nodes, stack + (target,), item["place"])
            elif target not in kit_names:
                raise BenchError(f"{item['place']}: {child} uses subckt {target}, "
                                 "which is neither defined nor a kit device")

    if top not in subckts:
        raise BenchError(f"subckt {top} is not defined")
    walk(top, instance_name, [full_top(node) for node in top_nodes], (top,), "bench")
    return devices


def full_top(node):
    return "0" if node in GROUND else node


# ----------------------------------------------------------------------------
# Scenarios
# ----------------------------------------------------------------------------
def pwl(*points):
    return "pwl(" + " ".join(f"{value:.6g}" for value in points) + ")"


def step_on(time, value, ramp):
    return pwl(0, 0, time, 0, time + ramp, value)


def sine(peak, freq, delay):
    return f"sin(0 {peak:.6g} {freq:.6g} {delay:.6g})"


def code_source(level, rise, fall):
    """Bit at 0 until rise, at level until fall, then at 0 again."""
    width = fall - rise - EDGE
    return f"pulse(0 {level:.6g} {rise:.6g} {EDGE:.6g} {EDGE:.6g} {width:.6g} 1)"


def scenarios(vdd, vdig, itune):
    """Sources, stop time and largest step of each scenario.

    Every scenario starts with the circuit dead and the supply and input level
    ramping up; the signal scenarios add their stimulus once it has settled.
    """
    ramp = pwl(0, 0, SUPPLY_RAMP, vdd)
    level = pwl(0, 0, SUPPLY_RAMP, VCM)
    steady = dict(supply=ramp, vsup=f"dc {vdd:.6g}",
                  itune=f"dc {itune:.6g}", iref=f"dc {IREF:.6g}",
                  inp=level, inn=level, inp_ac="dc 0", inn_ac="dc 0", code=f"dc {vdig:.6g}")
    table = {
        "ramp":        dict(steady, stop=2e-6, step=1e-9),
        "late_bias":   dict(steady, itune=step_on(2e-6, itune, BIAS_RAMP),
                            iref=step_on(2e-6, IREF, BIAS_RAMP), stop=4e-6, step=1e-9),
        "itune_first": dict(steady, itune=step_on(2e-6, itune, BIAS_RAMP),
                            iref=step_on(4e-6, IREF, BIAS_RAMP), stop=6e-6, step=1e-9),
        "iref_first":  dict(steady, iref=step_on(2e-6, IREF, BIAS_RAMP),
                            itune=step_on(4e-6, itune, BIAS_RAMP), stop=6e-6, step=1e-9),
        "code_step":   dict(steady, inp_ac=sine(SIGNAL_PEAK, 50e6, SETTLE),
                            inn_ac=sine(-SIGNAL_PEAK, 50e6, SETTLE),
                            code=code_source(vdig, SETTLE + 200e-9, SETTLE + 600e-9),
                            stop=SETTLE + 1e-6, step=100e-12),
        "hf400":       dict(steady, inp_ac=sine(SIGNAL_PEAK, 400e6, SETTLE),
                            inn_ac=sine(-SIGNAL_PEAK, 400e6, SETTLE),
                            stop=SETTLE + 300e-9, step=50e-12),
    }

    # Slow supply ramps: the step follows the ramp, and the run stops once the
    # circuit has settled after it. At slow_hot the nodes ring for about 1 us
    # near 1.3 V of supply, and with 2 ns steps the 10 us ramp can stop there
    # on a timestep too small.
    for name, length in SLOW_RAMPS.items():
        level = pwl(0, 0, length, VCM)
        table[name] = dict(steady, supply=pwl(0, 0, length, vdd), inp=level, inn=level,
                           stop=length + RAMP_SETTLE,
                           step=min(length / RAMP_STEPS, RAMP_STEP_MAX))
    return table


def deck(name, stimulus, files, temp, nodes, raw):
    # The pin shunts return to ground. From the supply they would feed a pin
    # whose current a scenario holds off.
    lines = [
        f"* vce bench, scenario {name}",
        *(f".include {path}" for path in files),
        "",
        f".temp {temp:.6g}",
        ".option method=gear reltol=1e-4 rshunt=1e12 itl4=50",
        "",
        "* device under test",
        f"{TOP_INSTANCE} {' '.join(TOP_NODES)} {TOP_SUBCKT}",
        f"coutp outp 0 {OUTPUT_LOAD:.6g}",
        f"coutn outn 0 {OUTPUT_LOAD:.6g}",
        "",
        "* supply",
        f"vsupply supply 0 {stimulus['supply']}",
        f"rsupply supply vdd {SUPPLY_OHMS}",
        f"vhold vsup 0 {stimulus['vsup']}",
        "",
        "* bias currents",
        f"iitune vsup itune {stimulus['itune']}",
        f"ritune itune 0 {SHUNT_OHMS:.6g}",
        f"iiref vsup iref {stimulus['iref']}",
        f"riref iref 0 {SHUNT_OHMS:.6g}",
        "",
        "* inputs, level and signal",
        f"vinp sourcep 0 {stimulus['inp']}",
        f"vinps signalp sourcep {stimulus['inp_ac']}",
        f"rinp signalp inp {SOURCE_OHMS}",
        f"vinn sourcen 0 {stimulus['inn']}",
        f"vinns signaln sourcen {stimulus['inn_ac']}",
        f"rinn signaln inn {SOURCE_OHMS}",
        "",
        "* code",
        *(line for bit in range(3) for line in (
            f"vb{bit} code{bit} 0 {stimulus['code']}",
            f"rb{bit} code{bit} b{bit} {CODE_OHMS:.6g}")),
        "",
        *(f".save v({node})" for node in nodes),
        "",
        ".control",
        "set num_threads=1",
        f"tran {stimulus['step']:.6g} {stimulus['stop']:.6g} 0 {stimulus['step']:.6g}",
        "set filetype=binary",
        f"write {raw}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
def read_raw(path):
    """Vectors of a binary ngspice raw file, by name."""
    try:
        data = path.read_bytes()
    except OSError:
        raise BenchError(f"{path} was not written")
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise BenchError(f"{path} is not a binary raw file")
    header = head.decode(errors="replace")
    variables = re.search(r"No\. Variables:\s*(\d+)", header)
    points = re.search(r"No\. Points:\s*(\d+)", header)
    flags = re.search(r"^Flags:(.*)$", header, re.MULTILINE)
    listing = re.search(r"^Variables:\n((?:\s+\d+\s+\S+\s+\S+\n)+)", header, re.MULTILINE)
    if not (variables and points and flags and listing) or "complex" in flags.group(1):
        raise BenchError(f"{path} is not a real-valued raw file")
    variables, points = int(variables.group(1)), int(points.group(1))
    names = [line.split()[1].lower() for line in listing.group(1).splitlines()]
    if len(names) != variables or len(body) < 8 * variables * points:
        raise BenchError(f"{path} is truncated")
    values = np.frombuffer(body, dtype="<f8", count=variables * points)
    values = values.reshape(points, variables)
    return {name: values[:, index] for index, name in enumerate(names)}


def run_ngspice(deck_path, run_dir):
    # The kit's .spiceinit loads its OSDI models from $PDK_ROOT/$PDK, and the
    # login shell may point PDK at another kit.
    environment = dict(os.environ, PDK=KIT)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=run_dir,
                            capture_output=True, text=True, env=environment)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    log = deck_path.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    failure = NGSPICE_FAILURES.search(result.stdout + result.stderr)
    if result.returncode != 0 or failure:
        reason = failure.group(0) if failure else f"exit code {result.returncode}"
        raise BenchError(f"ngspice failed on {deck_path.name} ({reason}), see {log}")
    return cpu


def simulate(name, stimulus, files, temp, devices, run_dir):
    """Largest VCE of every device in one scenario, the time of it, and the CPU time."""
    nodes = sorted({node for _, collector, emitter in devices
                    for node in (collector, emitter)} - {"0"})
    deck_path = run_dir / f"vce_{name}.sp"
    raw = run_dir / f"vce_{name}.raw"
    raw.unlink(missing_ok=True)
    deck_path.write_text(deck(name, stimulus, files, temp, nodes, raw.name))
    cpu = run_ngspice(deck_path, run_dir)

    vectors = read_raw(raw)
    time = vectors["time"]
    if not math.isclose(time[-1], stimulus["stop"], rel_tol=1e-6):
        raise BenchError(f"scenario {name} stopped at {time[-1]:.4g} s "
                         f"instead of {stimulus['stop']:.4g} s")

    def voltage(node):
        if node == "0":
            return np.zeros_like(time)
        if f"v({node})" not in vectors:
            raise BenchError(f"scenario {name}: node {node} is missing from {raw}")
        return vectors[f"v({node})"]

    vce = np.array([voltage(collector) - voltage(emitter)
                    for _, collector, emitter in devices])
    if not np.all(np.isfinite(vce)):
        raise BenchError(f"scenario {name} holds non-finite voltages")
    return vce.max(axis=1), time[vce.argmax(axis=1)], cpu, time.size


def trimmed_itune(files, temp, run_dir):
    """itune that puts the code-0 pole at 400 MHz, by the testbenches' own trim."""
    deck_path = run_dir / "vce_trim.sp"
    deck_path.write_text("\n".join([
        "* vce bench, itune trim",
        *(f".include {path}" for path in files),
        f".include {REPO / 'benches' / 'fixture.sp'}",
        f".temp {temp:.6g}",
        ".option method=gear reltol=1e-4",
        f"{TOP_INSTANCE} {' '.join(TOP_NODES)} {TOP_SUBCKT}",
        f"vip sip 0 dc {VCM} ac 0.5",
        f"vin sin 0 dc {VCM} ac -0.5",
        *(f"vb{bit} sb{bit} 0 0" for bit in range(3)),
        ".param itune=50u b0=0 b1=0 b2=0",
        ".control",
        "set num_threads=1",
        f".include {REPO / 'benches' / 'trim.sp'}",
        "print itune_trim f0",
        ".endc",
        ".end",
    ]) + "\n")
    run_ngspice(deck_path, run_dir)
    found = dict(re.findall(r"^(itune_trim|f0) = (\S+)", deck_path.with_suffix(".log").read_text(), re.M))
    try:
        itune, pole = float(found["itune_trim"]), float(found["f0"])
    except (KeyError, ValueError):
        raise BenchError(f"the trim printed no itune, see {deck_path.with_suffix('.log')}")
    if not (20e-6 <= itune <= 200e-6 and abs(pole / 400e6 - 1) < 0.05):
        raise BenchError(f"the trim ended at {itune * 1e6:.1f} uA with the pole at {pole / 1e6:.1f} MHz")
    return itune


def spiceinit(run_dir, folders):
    """Put the kit's .spiceinit into the run folder; it loads the OSDI models."""
    target = run_dir / ".spiceinit"
    if target.exists():
        return
    candidates = [folder.parent / ".spiceinit" for folder in folders]
    if os.environ.get("PDK_ROOT"):
        candidates.append(Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech/ngspice/.spiceinit")
    for candidate in candidates:
        if candidate.is_file():
            shutil.copyfile(candidate, target)
            return
    raise BenchError("the kit's .spiceinit was not found, set PDK_ROOT")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def environment_value(name, convert=str):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"environment variable {name} is not set")
    try:
        return convert(value)
    except ValueError:
        raise BenchError(f"environment variable {name} = {value!r} is not a number")


def main(argv=None):
    parser = argparse.ArgumentParser(description="largest npn13G2 VCE of the biquad")
    parser.add_argument("--top", default=REPO / "cells" / "biquad.sp", type=Path,
                        help="file defining the top subckt biquad")
    parser.add_argument("--scenarios", help="comma-separated subset to run")
    parser.add_argument("--trim", action="store_true",
                        help="set itune by the testbenches' trim instead of VCE_ITUNE_UA")
    args = parser.parse_args(argv)

    try:
        netlist = Path(environment_value("SIGNOFF_NETLIST")).resolve()
        header = Path(environment_value("SIGNOFF_HEADER")).resolve()
        run_dir = Path(environment_value("SIGNOFF_DIR")).resolve()
        corner = environment_value("SIGNOFF_CORNER")
        vdd = environment_value("SIGNOFF_VDD", float)
        temp = environment_value("SIGNOFF_TEMP", float)
        vdig = environment_value("SIGNOFF_VDIG", float)
        itune = float(os.environ.get("VCE_ITUNE_UA") or ITUNE_DEFAULT_UA) * 1e-6
        if not (math.isfinite(itune) and itune > 0):
            raise BenchError("VCE_ITUNE_UA must be a positive number")
        if not shutil.which("ngspice"):
            raise BenchError("ngspice is not on PATH")

        top = args.top.resolve()
        folders = model_folders(header)
        subckts, globals_ = read_subckts([netlist, top])
        devices = find_devices(subckts, kit_subckts(folders), globals_)
        print(f"vce_devices = {len(devices)}")
        if not devices:
            raise BenchError("no npn13G2 found below the top instance")

        table = scenarios(vdd, vdig, itune)
        chosen = args.scenarios.split(",") if args.scenarios else list(table)
        unknown = set(chosen) - set(table)
        if unknown:
            raise BenchError(f"unknown scenario {', '.join(sorted(unknown))}")

        run_dir.mkdir(parents=True, exist_ok=True)
        spiceinit(run_dir, folders)
        files = [header, netlist, top]
        if args.trim:
            itune = trimmed_itune(files, temp, run_dir)
            print(f"vce_itune_ua = {itune * 1e6:.3f}")
            table = scenarios(vdd, vdig, itune)
        results = {}
        for name in chosen:
            results[name] = simulate(name, table[name], files, temp, devices, run_dir)
    except BenchError as error:
        print(f"vce.py: error: {error}", file=sys.stderr)
        return 1

    # Report
    worst_scenario = max(results, key=lambda name: results[name][0].max())
    peaks, times, _, _ = results[worst_scenario]
    worst = int(peaks.argmax())
    write_table(run_dir / "vce_table.txt", devices, results, corner)

    for name, (_, _, cpu, points) in results.items():
        print(f"scenario {name:12s} cpu {cpu:8.2f} s  {points:7d} points")
    print(f"worst device {devices[worst][0]} in {worst_scenario} "
          f"at {times[worst] * 1e9:.2f} ns")
    for name, (scenario_peaks, _, _, _) in results.items():
        print(f"vce_{name}_v = {scenario_peaks.max():.4f}")
    print(f"vce_max_v = {peaks[worst]:.4f}")
    return 0


def write_table(path, devices, results, corner):
    names = list(results)
    lines = [f"* largest VCE per device, corner {corner}",
             " ".join(["device", "collector", "emitter", *names])]
    for index, (device, collector, emitter) in enumerate(devices):
        peaks = [f"{results[name][0][index]:.6f}" for name in names]
        lines.append(" ".join([device, collector, emitter, *peaks]))
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(main())
