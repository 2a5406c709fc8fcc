#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tables.py  the datasheet's electrical characteristics from a signoff run
# ----------------------------------------------------------------------------
# Reads the figures that each bench printed at each corner of one
# 'signoff run signoff/boost_biquad.toml' and writes, in doc/,
# characteristics.rst: least, tt and greatest value over the five corners
# and the worst corner of each, the rows judged at tt alone, and the mismatch
# run; codes.rst: the boost of each code; model_figures.rst: the model's own
# figures. doc/datasheet.rst includes all three. The run is named by
# --source, and each file says so.
#
#   python3 doc/tables.py --source "the clean-clone CI run of commit abc1234"

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

from runs import RunError, read_printed, samples  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]


@dataclass(frozen=True)
class Row:
    label: str
    bench: str
    figure: str
    worst: str          # "max": the greatest value is the worst; "min": the least
    limit: str
    digits: int
    log: str = "run.log"


EVERY_CORNER = [
    Row("-90 degree frequency at code 0, error after trim (%)", "ac", "f0_err_pct", "max",
        "5 % at most", 3),
    Row("top-code boost (dB)", "ac", "boost_top_db", "min", "12 dB at least", 2),
    Row("smallest boost step (dB)", "ac", "boost_min_step_db", "min", "0.01 dB at least", 2),
    Row("boost steps against the transfer function (dB)", "ac", "boost_err_max_db", "max",
        "1.5 dB at most (1 dB at tt)", 2),
    Row("phase spread at 400 MHz, code 7 against 0 (deg)", "ac", "phase_spread_deg", "max",
        "10 deg at most", 1),
    Row("THD, 200 mVppd at 50 MHz, code 7 (dBc)", "thd", "thd_dbc", "max", "-36 dBc at most", 1,
        "post.log"),
    Row("least CMFB phase margin (deg)", "cmfb", "pm_min_deg", "min", "50 deg at least", 1),
    Row("VO common-mode move on a code step 0 to 7 and back (mV)", "code_step",
        "vo_cm_step_mv", "max", "100 mV at most", 1),
    Row("400 MHz gain after a 1 Vppd burst, against ac (dB)", "overload", "gain_err_db", "max",
        "1 dB at most", 2),
    Row("common-mode settling after power-up (ns)", "startup", "settle_ns", "max",
        "2000 ns at most", 0),
    Row("smallest tail VDS at the trim, code 7 (V)", "ac", "tail_vds_min_v", "min",
        "0.2 V at least", 2),
    Row("largest npn13G2 VCE, stress scenarios (V)", "vce", "vce_max_v", "max", "1.5 V at most", 2,
        "command.log"),
    Row("output noise, 10 MHz to 1 GHz, estimate from .noise (uV rms)", "noise", "vn_uvrms", "max",
        "1500 uV rms at most (stretch)", 0),
    Row("eye opening on the model (%)", "model", "eye_open_pct", "min", "60 % at least (stretch)", 1,
        "command.log"),
    Row("trimmed itune (uA)", "ac", "itune_ua", "max", "20 to 200 uA", 1),
]

AT_TT = [
    Row("supply power at code 7 (mW)", "power", "power_mw", "max", "25 mW at most", 2),
    Row("boost steps against the transfer function (dB)", "ac", "boost_err_max_db", "max",
        "1 dB at most", 2),
    Row("model against transistors, boost over eight codes (dB)", "model", "boost_err_max_db",
        "max", "1 dB at most", 3, "command.log"),
]

MISMATCH = Row("supply rejection at 100 MHz, worst code", "psrr", "psrr_db", "min",
               "35 dB at least, every sample", 1)
OFFSET = Row("differential output offset at code 7", "offset", "out_diff_mv", "max",
             "1 mV at most, every sample", 2)


def value_at(run, row, where):
    return read_printed(run, row.bench, where, row.figure, row.log)


def spread(values, worst):
    """Least and greatest value, and the place of the worst, of {place: value}."""
    if not values:
        raise RunError("no value to compare")
    if worst not in ("max", "min"):
        raise RunError(f"worst must be max or min, not {worst}")
    least = min(values.values())
    greatest = max(values.values())
    place = (max if worst == "max" else min)(values, key=values.get)
    return least, greatest, place


def fmt(value, digits):
    return f"{value:.{digits}f}"


def list_table(header, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(text) + "\n"


def characteristics(run, source):
    corner_lines = []
    for row in EVERY_CORNER:
        values = {corner: value_at(run, row, corner) for corner in CORNERS}
        least, greatest, place = spread(values, row.worst)
        corner_lines.append([row.label, fmt(least, row.digits), fmt(values["tt"], row.digits),
                             fmt(greatest, row.digits), place, row.limit, f"``{row.bench}``"])
    tt_lines = [[row.label, fmt(value_at(run, row, "tt"), row.digits), row.limit, f"``{row.bench}``"]
                for row in AT_TT]
    places = samples(run, MISMATCH.bench)
    values = {place: value_at(run, MISMATCH, place) for place in places}
    least, greatest, place = spread(values, MISMATCH.worst)
    offset = offset_figures(run)
    return "\n".join([
        f".. generated by doc/tables.py from {source}; do not edit",
        "",
        f"Every figure below comes from {source}: ``signoff run",
        "signoff/boost_biquad.toml``, on the schematic with the drawn core",
        "``ota34_core`` extracted. The columns give the least and the greatest value",
        "over the five corners, the tt value and the corner of the worst.",
        "",
        list_table(["Figure", "Least", "tt", "Greatest", "Worst corner", "Limit", "Bench"],
                   corner_lines),
        "At tt alone, as the specification bounds them:",
        "",
        list_table(["Figure", "tt", "Limit", "Bench"], tt_lines),
        f"Over the {len(values)} fixed-seed mismatch samples at tt, the {MISMATCH.label} is"
        f" {fmt(least, MISMATCH.digits)} to {fmt(greatest, MISMATCH.digits)} dB,"
        f" worst {place.replace('_', ' ')} (limit {MISMATCH.limit}, ``{MISMATCH.bench}``).",
        f"Over the {offset['count']} samples of ``{OFFSET.bench}``, the {OFFSET.label} is"
        f" {fmt(offset['rms_mv'], OFFSET.digits)} mV rms and {fmt(offset['worst_mv'], OFFSET.digits)} mV"
        f" worst, {offset['worst_place'].replace('_', ' ')} (limit {OFFSET.limit}). Referred to the"
        f" input through the gain at 1 MHz at tt ({fmt(offset['gain_db'], 2)} dB, ``ac``) that is"
        f" {fmt(offset['rms_mv'] / offset['gain'], 1)} mV rms and"
        f" {fmt(offset['worst_mv'] / offset['gain'], 1)} mV worst.",
        "",
    ])


def offset_figures(run):
    """rms and worst of the output offset over the samples, and the gain that refers it to the input."""
    places = samples(run, OFFSET.bench)
    values = {place: value_at(run, OFFSET, place) for place in places}
    magnitudes = {place: abs(value) for place, value in values.items()}
    _, worst, place = spread(magnitudes, OFFSET.worst)
    gain_db = read_printed(run, "ac", "tt", "gain_dc")
    return {"count": len(values), "rms_mv": math.sqrt(sum(v * v for v in values.values()) / len(values)),
            "worst_mv": worst, "worst_place": place, "gain_db": gain_db, "gain": 10 ** (gain_db / 20)}


def model_value(run, name):
    return read_printed(run, "model", "tt", name, "command.log")


def codes(run, source):
    """Target, transistor and model boost of each code at tt."""
    lines = []
    for code in range(8):
        ka = 3.3 * code / 7
        lines.append([str(code), f"{ka:.3f}", f"{20 * math.log10(1 + ka):.2f}",
                      fmt(read_printed(run, "ac", "tt", f"boost_c{code}_db"), 2),
                      fmt(model_value(run, f"boost_code{code}_db"), 2)])
    return "\n".join([
        f".. generated by doc/tables.py from {source}; do not edit",
        "",
        list_table(["Code", "K/A target", "Boost target (dB)",
                    "Boost, schematic with extracted core (dB)", "Boost, model (dB)"], lines),
    ])


def model_figures(run, source):
    """The model's own figures at tt."""
    eye = {corner: read_printed(run, "model", corner, "eye_open_pct", "command.log")
           for corner in CORNERS}
    lines = [
        ["largest boost difference, model against transistors, eight codes",
         f"{model_value(run, 'boost_err_max_db'):.3f} dB (limit 1 dB at tt)"],
        ["f0 of the model", f"{model_value(run, 'f0_mhz'):.1f} MHz"],
        ["Q, as the code-0 gain at f0 over the DC gain", f"{model_value(run, 'q'):.3f}"],
        ["K/A at code 7, model and transistors",
         f"{model_value(run, 'ka_code7'):.2f} and {model_value(run, 'transistor_ka_code7'):.2f}"],
        ["VO pole", f"{model_value(run, 'vo_pole_mhz'):.0f} MHz"],
        ["output noise, 10 MHz to 1 GHz, estimate from .noise",
         f"{model_value(run, 'vn_uvrms'):.0f} uV rms"],
        ["eye opening, PRBS7 at 1.25 Gb/s after two poles at 425 MHz",
         f"{eye['tt']:.1f} % at code {model_value(run, 'eye_best_code'):.0f} at tt, "
         f"{min(eye.values()):.1f} to {max(eye.values()):.1f} % over the corners "
         "(stretch limit 60 %)"],
    ]
    return "\n".join([
        f".. generated by doc/tables.py from {source}; do not edit",
        "",
        list_table(["Figure", "Value"], lines),
    ])


POLES = [("trimmed itune (uA)", "ac", "itune_ua", "run.log", 1),
         ("gm/C of the loop (MHz)", "model", "wn_mhz", "command.log", 0),
         ("lowest pole pair (MHz)", "model", "pole_fn_mhz", "command.log", 0),
         ("its Q", "model", "pole_q", "command.log", 2),
         ("real pole (MHz)", "model", "real_pole_mhz", "command.log", 0),
         ("buffer pole (MHz)", "model", "buffer_pole_mhz", "command.log", 0),
         ("code 0 at 1.25 GHz over 1 MHz, transistors (dB)", "ac", "code0_1g25_db", "run.log", 1),
         ("the same, model (dB)", "model", "code0_1g25_db", "command.log", 1),
         ("the same, model without the DAC leakage (dB)", "model", "code0_1g25_noleak_db",
          "command.log", 1)]


def model_poles(run, source):
    """Poles of the model and the code-0 level above the band, every corner."""
    lines = [[label, *(fmt(read_printed(run, bench, corner, name, log), digits) for corner in CORNERS)]
             for label, bench, name, log, digits in POLES]
    return "\n".join([
        f".. generated by doc/tables.py from {source}; do not edit",
        "",
        list_table(["Figure", *CORNERS], lines),
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description="The datasheet's electrical characteristics.")
    parser.add_argument("--signoff", type=Path, default=ROOT / "build" / "signoff" / "boost_biquad")
    parser.add_argument("--source", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    options = parser.parse_args(argv)
    try:
        texts = {name: make(options.signoff, options.source) for name, make in TABLES.items()}
    except RunError as error:
        print(f"tables.py: error: {error}", file=sys.stderr)
        return 1
    for name, text in texts.items():
        (options.out / name).write_text(text)
    return 0


TABLES = {"characteristics.rst": characteristics, "codes.rst": codes, "model_figures.rst": model_figures,
          "model_poles.rst": model_poles}


if __name__ == "__main__":
    sys.exit(main())
