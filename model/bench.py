#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench.py  Model of the boost biquad against its transistors
# ----------------------------------------------------------------------------

import json
import math
import os
import sys
import time
from pathlib import Path

from scipy import integrate

import blocks
import eye
from biquad import CODES, LOW_HZ, Biquad, ModelError, max_error
from decks import REPO, DeckError, fill, open_core
from spice import BenchError, figures, run, run_pair

MIN_ITUNE, MAX_ITUNE = 20e-6, 200e-6
FLOOR_HZ = 1.25e9         # where the code-0 response levels off


def environment_value(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"environment variable {name} is not set")
    return value


def existing(name):
    path = Path(environment_value(name)).resolve()
    if not path.is_file():
        raise BenchError(f"{name} names {path}, which does not exist")
    return path


# ----------------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------------
def trim(common, folder):
    """Trimmed itune and the code-0 pole frequency of the transistor biquad."""
    log = run(fill("trim.sp", common), "model_trim", folder)
    values = figures(log, ["itune_trim", "f0"])
    itune, f0 = values["itune_trim"], values["f0"]
    if not MIN_ITUNE * 0.999 <= itune <= MAX_ITUNE * 1.001 or f0 <= 0:
        raise BenchError(f"the trim ended at {itune:.4g} A with f0 = {f0:.4g} Hz")
    return itune, f0


def block_deck(common, netlist, folder):
    cells = sorted((REPO / "cells").glob("*.sp"))
    texts = [netlist.read_text()] + [path.read_text() for path in cells]
    core = folder / "model_open_core.sp"
    core.write_text(open_core((REPO / "cells" / "biquad.sp").read_text(), texts))
    runs = blocks.control_lines(REPO / "benches" / "powerup.sp")
    return fill("blocks.sp", dict(common, OPEN_CORE=core, RUNS=runs))


# ----------------------------------------------------------------------------
# Model figures
# ----------------------------------------------------------------------------
def model_figures(model, transistor, frequency, densities):
    values = {}
    f0 = model.f0_hz()
    boost = {code: model.boost_db(code, f0) for code in CODES}
    natural, quality = model.pole_pair()
    values["f0_mhz"] = f0 / 1e6

    # Q as in boost = Q (1 + K/A), and the lowest pole pair's own
    values["q"] = 10 ** (boost[0] / 20)
    values["pole_fn_mhz"] = natural / 1e6
    values["pole_q"] = quality
    values["vo_pole_mhz"] = model.vo_pole_hz() / 1e6
    values["real_pole_mhz"] = model.real_pole_hz() / 1e6
    values["dc_gain_db"] = 20 * math.log10(abs(model.response(LOW_HZ, 0)[0]))

    for code in CODES:
        values[f"boost_code{code}_db"] = boost[code]
        values[f"transistor_boost_code{code}_db"] = transistor[code]
    for code in CODES:
        values[f"ka_code{code}"] = model.ka(code, f0)
    values["transistor_ka_code7"] = 10 ** ((transistor[7] - transistor[0]) / 20) - 1
    error, worst = max_error(boost, transistor)
    values["boost_err_max_db"] = error
    values["boost_err_code"] = worst

    # code-0 level at 1.25 GHz, and without the off segments' leakage into VO
    without_leak = Biquad(dict(model.elements, dac_leak=(0.0, 0.0)))
    values["code0_1g25_db"] = model.boost_db(0, FLOOR_HZ)
    values["code0_1g25_noleak_db"] = without_leak.boost_db(0, FLOOR_HZ)

    # K/A at f0 against the DAC's DC count and the loop's gm/C
    gm11a = model.elements["gm11a"][0]
    ratio = model.elements["dac_bit0"][0] / gm11a
    loss = (f0 / model.natural_hz()) ** 2 * model.elements["gm11b"][0] / model.node("vo")[0]
    values["dac_lsb_ratio"] = ratio
    values["ka_count_code7"] = model.gmk(7, 0) / gm11a
    values["wn_mhz"] = model.natural_hz() / 1e6
    values["ka_loss"] = loss
    values["ka_estimate_code7"] = 7 * ratio * loss

    # noise at code 7, an estimate from .noise
    density = model.output_noise(frequency, densities)
    values["vn_uvrms"] = 1e6 * math.sqrt(integrate.trapezoid(density ** 2, frequency))

    # eye at every code
    openings = {code: eye.eye(model.state_space(code))[0] for code in CODES}
    best = eye.best_code(openings)
    for code in CODES:
        values[f"eye_code{code}_pct"] = openings[code]
    values["eye_open_pct"] = openings[best]
    values["eye_best_code"] = best
    return values


def block_figures(model, measured):
    """The block runs' own figures, per side."""
    elements = model.elements
    values = {}
    for name in ("gm11a", "gm11b", "gm22a", "gm22b", "gm34"):
        values[f"{name}_us"] = 1e6 * elements[name][0]
    for bit in range(3):
        values[f"dac_bit{bit}_us"] = 1e6 * elements[f"dac_bit{bit}"][0]
    # leakage as the capacitance from vin into VO, every segment off
    values["dac_leak_ff"] = -1e15 * elements["dac_leak"][1]

    for node in ("v1", "v2", "vo"):
        conductance, capacitance = model.node(node)
        values[f"g_{node}_us"] = 1e6 * conductance
        values[f"c_{node}_ff"] = 1e15 * capacitance
    values["buffer_gain"] = elements["buffer"][0]
    values["buffer_pole_mhz"] = elements["buffer"][1] / 1e6

    # code 7 measured against the sum of its segments
    frequency = measured["frequency"]
    gmk = measured["gmk"]
    built = gmk[0] + sum(gmk[1 << bit] - gmk[0] for bit in range(3))
    anchor = blocks.at(frequency, gmk[7], blocks.ANCHOR_HZ)
    values["dac_code7_err_pct"] = 100 * abs(blocks.at(frequency, built, blocks.ANCHOR_HZ) / anchor - 1)
    return values


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    started = time.monotonic()
    try:
        netlist = existing("SIGNOFF_NETLIST")
        header = existing("SIGNOFF_HEADER")
        folder = Path(environment_value("SIGNOFF_DIR")).resolve()
        corner = environment_value("SIGNOFF_CORNER")
        folder.mkdir(parents=True, exist_ok=True)
        common = {"HEADER": header, "NETLIST": netlist, "REPO": REPO}

        itune, f0 = trim(common, folder)
        with_itune = dict(common, ITUNE=f"{itune:.6e}", F0=f"{f0:.6e}")
        ac_log, _ = run_pair((fill("biquad_ac.sp", with_itune), "model_biquad_ac"),
                             (block_deck(with_itune, netlist, folder), "model_blocks"), folder)
        names = [f"transistor_boost_code{code}" for code in CODES]
        printed = figures(ac_log, names)
        transistor = {code: printed[name] for code, name in zip(CODES, names)}

        measured = blocks.measure(blocks.read_runs(folder))
        elements = blocks.elements(measured)
        frequency, densities = blocks.read_noise(folder)
        model = Biquad(elements)

        values = {"itune_ua": itune * 1e6, "transistor_f0_mhz": f0 / 1e6}
        values.update(block_figures(model, measured))
        values.update(model_figures(model, transistor, frequency, densities))
    except (BenchError, DeckError, ModelError, eye.EyeError) as error:
        print(f"bench.py: error: {error}", file=sys.stderr)
        return 1

    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        print(f"bench.py: error: not finite: {', '.join(bad)}", file=sys.stderr)
        return 1
    elements = {name: list(value) for name, value in model.elements.items()}
    (folder / "model_elements.json").write_text(json.dumps(elements, indent=1) + "\n")
    print(f"model bench at {corner}: {time.monotonic() - started:.0f} s")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
