# ----------------------------------------------------------------------------
# blocks.py  Block parameters from the loops-open biquad
# ----------------------------------------------------------------------------

import numpy as np

from spice import BenchError, read_spectrum, read_table

# ----------------------------------------------------------------------------
# Runs of blocks.sp
# ----------------------------------------------------------------------------
SWEEP          = "ac dec 40 1e6 2e9"
NOISE_SWEEP    = "dec 20 10e6 1e9"
ANCHOR_HZ      = 400e6          # capacitances and gm phase are read here
CODES          = (0, 1, 2, 4, 7)
NOISE_CODE     = 7

# Runs and the parameters set to 1 in each. With the loops open, V1, V2 and
# VO each answer only the sources of their own stage, so one run can hold
# one source of every stage.
RUNS = {
    "nodes":   ("inject1", "inject2", "injecto"),
    "forward": ("drive_in", "drive22a"),             # vin through the fixture's 50 Ohm
    "groups":  ("drive11", "drive22b", "drive34"),   # OTA34's V2 group with C2
}
CODE_RUNS = ("forward",)

# opened input: its net in the core and its test sources
OPENED = {
    "vo_ota11": ("o11", "vt11"),
    "v1_ota22": ("a22", "vt22a"),
    "vo_ota22": ("o22", "vt22b"),
    "v2_ota34": ("a34", "vt34"),
}
NODES = {"v1": "xdut.v1", "v2": "xdut.v2", "vo": "xdut.vo", "in": "in", "out": "out"}
NOISE_NODES = {"v1": "xdut.v1p,xdut.v1n", "v2": "xdut.v2p,xdut.v2n",
               "vo": "xdut.vop,xdut.von", "out": "outp,outn"}

VECTORS = ([f"v({NODES[node]}{side})" for node in NODES for side in "pn"]
           + [f"v(xdut.{net}{side})" for net, _ in OPENED.values() for side in "pn"]
           + [f"i({source}{side})" for _, source in OPENED.values() for side in "pn"])


def control_lines(powerup):
    """Control lines of blocks.sp: every code's power-up, its ac runs and the noise."""
    lines = []
    for code in CODES:
        lines += ["", f"* code {code}", "alterparam open = 0",
                  f"set op_code = {code}", f".include {powerup}", "alterparam open = 1"]
        for run in (RUNS if code == 0 else CODE_RUNS):
            lines += [*(f"alterparam {parameter} = 1" for parameter in RUNS[run]), "reset", SWEEP,
                      f"wrdata {table_name(code, run)} {' '.join(VECTORS)}",
                      *(f"alterparam {parameter} = 0" for parameter in RUNS[run])]
        if code == NOISE_CODE:
            lines.append("reset")
            for node, probe in NOISE_NODES.items():
                lines += [f"noise v({probe}) vip {NOISE_SWEEP}", "setplot previous",
                          f"wrdata {noise_name(node)} onoise_spectrum"]
    return "\n".join(lines)


def table_name(code, run):
    return f"blocks_code{code}_{run}.txt"


def noise_name(node):
    return f"blocks_noise_{node}.txt"


# ----------------------------------------------------------------------------
# Measured block parameters, per side
# ----------------------------------------------------------------------------
def side(table, node):
    """Per-side voltage of a balanced node, half its differential voltage."""
    return (table[f"v({node}p)"] - table[f"v({node}n)"]) / 2


def test_current(table, source):
    """Per-side current from an opened input's test sources into its group."""
    return (table[f"i({source}n)"] - table[f"i({source}p)"]) / 2


def measure(tables):
    """Frequency-dependent block parameters from the runs of every code.

    Each opened group's input draws ys*v_in - yr*v_out, and sends gm*v_in
    into its output node. The node admittances y1, y2, yo are those with the
    groups' inputs taken off their nodes."""
    frequency = tables[0]["forward"]["frequency"]
    for code, runs in tables.items():
        for run, table in runs.items():
            if not np.allclose(table["frequency"], frequency, rtol=1e-9):
                raise BenchError(f"code {code}, run {run}: the sweep differs from code 0's")
    nodes, forward, groups = (tables[0][run] for run in ("nodes", "forward", "groups"))

    def test(table, group):
        net, source = OPENED[group]
        return side(table, f"xdut.{net}"), test_current(table, source)

    # node admittances, and each group's reverse admittance with its input at ac ground
    v1, v2, vo = (side(nodes, NODES[node]) for node in ("v1", "v2", "vo"))
    y1, y2, yo = 1 / v1, 1 / v2, 1 / vo
    yr11b = -test(nodes, "vo_ota11")[1] / v1
    yr22a = -test(nodes, "v1_ota22")[1] / v2
    yr22b = -test(nodes, "vo_ota22")[1] / v2
    yr34  = -test(nodes, "v2_ota34")[1] / vo

    # vin into V1, and OTA22's V1 group into V2
    vin = side(forward, NODES["in"])
    gm11a = y1 * side(forward, NODES["v1"]) / vin
    drive, current = test(forward, "v1_ota22")
    v2 = side(forward, NODES["v2"])
    gm22a = y2 * v2 / drive
    ys22a = (current + yr22a * v2) / drive

    # the VO groups of OTA11 and OTA22, and OTA34's V2 group
    drive, current = test(groups, "vo_ota11")
    v1 = side(groups, NODES["v1"])
    gm11b = -y1 * v1 / drive
    ys11b = (current + yr11b * v1) / drive

    drive, current = test(groups, "vo_ota22")
    v2 = side(groups, NODES["v2"])
    gm22b = -y2 * v2 / drive
    ys22b = (current + yr22b * v2) / drive

    drive, current = test(groups, "v2_ota34")
    vo = side(groups, NODES["vo"])
    gm34 = yo * vo / drive
    ys34 = (current + yr34 * vo) / drive
    buffer = side(groups, NODES["out"]) / vo

    # The DAC of every code is read against code 0's VO admittance, which the
    # code moves by less than 0.1 %, to save a run and its operating point.
    gmk = {code: -yo * side(runs["forward"], NODES["vo"]) / side(runs["forward"], NODES["in"])
           for code, runs in tables.items()}

    measured = dict(frequency=frequency, y1=y1, y2=y2, yo=yo,
                    gm11a=gm11a, gm11b=gm11b, gm22a=gm22a, gm22b=gm22b, gm34=gm34,
                    ys11b=ys11b, ys22a=ys22a, ys22b=ys22b, ys34=ys34,
                    yr11b=yr11b, yr22a=yr22a, yr22b=yr22b, yr34=yr34,
                    buffer=buffer, gmk=gmk)
    for name, value in measured.items():
        values = value.values() if isinstance(value, dict) else [value]
        if not all(np.all(np.isfinite(array)) for array in values):
            raise BenchError(f"block parameter {name} is not finite")
    return measured


def read_runs(folder):
    """Tables of every code and run of blocks.sp."""
    tables = {}
    for code in CODES:
        tables[code] = {run: read_table(folder / table_name(code, run), VECTORS)
                        for run in (RUNS if code == 0 else CODE_RUNS)}
    return tables


def read_noise(folder):
    """Differential noise densities, V/sqrt(Hz), of the loops-open nodes at the noise code."""
    spectra = {node: read_spectrum(folder / noise_name(node)) for node in NOISE_NODES}
    frequency = spectra["out"][0]
    for node, (grid, _) in spectra.items():
        if not np.allclose(grid, frequency, rtol=1e-9):
            raise BenchError(f"noise of {node} is on another frequency grid")
    return frequency, {node: density for node, (_, density) in spectra.items()}


# ----------------------------------------------------------------------------
# Lumped elements
# ----------------------------------------------------------------------------
def at(frequency, values, target):
    """A complex parameter at one frequency, interpolated on log frequency."""
    if not frequency[0] <= target <= frequency[-1]:
        raise BenchError(f"{target:.4g} Hz lies outside the sweep")
    x = np.log(frequency)
    return (np.interp(np.log(target), x, values.real)
            + 1j * np.interp(np.log(target), x, values.imag))


def lumped(frequency, values, anchor=ANCHOR_HZ):
    """g + s*c: the conductance at the lowest frequency, the capacitance at the anchor."""
    return (float(values[0].real), float(at(frequency, values, anchor).imag / (2 * np.pi * anchor)))


def elements(measured, anchor=ANCHOR_HZ):
    """Every element of the model as (g, c) per side, and the buffer as (gain, pole in Hz)."""
    frequency = measured["frequency"]
    names = ["y1", "y2", "yo", "gm11a", "gm11b", "gm22a", "gm22b", "gm34",
             "ys11b", "ys22a", "ys22b", "ys34", "yr11b", "yr22a", "yr22b", "yr34"]
    result = {name: lumped(frequency, measured[name], anchor) for name in names}

    # DAC: the off-state leakage, and what each segment adds when on
    gmk = measured["gmk"]
    result["dac_leak"] = lumped(frequency, gmk[0], anchor)
    for bit in range(3):
        result[f"dac_bit{bit}"] = lumped(frequency, gmk[1 << bit] - gmk[0], anchor)

    # buffer, b0 / (1 + s/wb)
    gain = float(measured["buffer"][0].real)
    lag = gain / at(frequency, measured["buffer"], anchor) - 1
    if not gain > 0 or not lag.imag > 0:
        raise BenchError(f"the buffer's response (gain {gain:.4g}, lag {lag:.4g}) is not a low-pass")
    result["buffer"] = (gain, anchor / lag.imag)
    return result
