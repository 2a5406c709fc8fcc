#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py  datasheet plots from the plot runs
# ----------------------------------------------------------------------------
# Reads the last sign-off run of the biquad (make signoff) and the nominal
# supply-rejection runs that 'make plots' leaves in build/plots, and writes
# small PNGs into doc/. Every plot names its source in its title.

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "doc"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import eye  # noqa: E402
from runs import RunError, read_printed  # noqa: E402
from biquad import CODES, Biquad  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
F0      = 400e6      # Hz
A_DC    = 1.0        # the ideal H(s) is drawn relative to its DC gain
KA_TOP  = 3.3        # K/A at code 7
LOW_HZ  = 1e6        # the boost's DC reference
SIZE    = (5.0, 3.4)  # inches
DPI     = 110


class PlotError(Exception):
    pass


def ideal_response(frequency, code):
    """H(s) = (A w0^2 - K s^2) / (s^2 + s w0 / Q + w0^2), Q = 1."""
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * F0
    k = A_DC * KA_TOP * code / 7
    return (A_DC * w0 ** 2 - k * s ** 2) / (s ** 2 + s * w0 + w0 ** 2)


def read_transistor(folder, code):
    path = folder / f"transistor_ac_code{code}"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 3:
        raise PlotError(f"{path} is not frequency, real, imaginary")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def relative_db(frequency, response):
    reference = np.interp(LOW_HZ, frequency, np.abs(response))
    return 20 * np.log10(np.abs(response) / reference)


def model_folder(run):
    folders = sorted(run.glob("spec/model/tt"))
    if not folders:
        raise PlotError(f"no model run at tt under {run}")
    return folders[0]


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
def boost_plot(folder, model, target):
    figure, axes = plt.subplots(figsize=SIZE)
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(CODES)))
    for code, colour in zip(CODES, colours):
        frequency, response = read_transistor(folder, code)
        axes.semilogx(frequency, relative_db(frequency, response), color=colour, label=f"code {code}")
        axes.semilogx(frequency, relative_db(frequency, model.response(frequency, code)),
                      color=colour, linestyle="--", linewidth=0.8)
        axes.semilogx(frequency, relative_db(frequency, ideal_response(frequency, code)),
                      color="grey", linestyle=":", linewidth=0.8)
    axes.axvline(F0, color="black", linewidth=0.5)
    axes.set_xlim(1e7, 2e9)
    axes.set_ylim(-15, 16)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain over DC gain (dB)")
    axes.set_title("Boost, tt: schematic with extracted core (solid),\nmodel (dashed), ideal H(s) (dotted)",
                   fontsize=8)
    axes.legend(fontsize=6, ncol=2, loc="upper left")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


def phase_plot(folder, target):
    phases = []
    for code in CODES:
        frequency, response = read_transistor(folder, code)
        phase = np.degrees(np.unwrap(np.angle(response)))
        phases.append(np.interp(F0, frequency, phase))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(CODES, phases, marker="o")
    axes.set_xlabel("code")
    axes.set_ylabel("phase at 400 MHz (deg)")
    axes.set_title(f"Phase at 400 MHz, tt, schematic with extracted core\n"
                   f"spread {max(phases) - min(phases):.1f} deg", fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


def corner_plot(signoff, runs, target):
    thd = [read_printed(signoff, "thd", corner, "thd_dbc", "post.log") for corner in CORNERS]
    psrr = [read_printed(runs / f"psrr_{corner}", "psrr", corner, "psrr_db") for corner in CORNERS]
    figure, (left, right) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    places = np.arange(len(CORNERS))
    left.bar(places, thd, color="tab:blue")
    left.axhline(-36, color="red", linewidth=0.8)
    left.set_ylabel("THD (dBc)")
    left.set_title("THD, 200 mVppd at 50 MHz, code 7\n(sign-off run)", fontsize=8)
    right.bar(places, psrr, color="tab:green")
    right.axhline(35, color="red", linewidth=0.8)
    right.set_ylabel("PSRR (dB)")
    right.set_title("PSRR at 100 MHz, worst code\n(nominal, make plots)", fontsize=8)
    for axes in (left, right):
        axes.set_xticks(places, CORNERS, rotation=30, fontsize=7)
        axes.grid(True, axis="y", linewidth=0.3)
    figure.suptitle("Schematic with extracted core; red: limit", fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


def eye_plot(model, target):
    openings = {code: eye.eye(model.state_space(code))[0] for code in CODES}
    best = eye.best_code(openings)
    system = eye.series(eye.channel(), model.state_space(best))
    opening, delay = eye.eye(model.state_space(best))
    samples = eye.SAMPLES_PER_BIT
    bits = eye.prbs7((eye.SETTLE_PERIODS + eye.MEASURE_PERIODS) * eye.PERIOD + eye.MAX_DELAY_BITS)
    wave = eye.waveform(system, bits)

    # two unit intervals a trace, the sampling instant in the middle
    start = eye.SETTLE_PERIODS * eye.PERIOD * samples + delay - samples
    count = eye.MEASURE_PERIODS * eye.PERIOD - 2
    time = (np.arange(2 * samples) - samples) / (samples * eye.BIT_RATE) * 1e12
    figure, axes = plt.subplots(figsize=SIZE)
    for bit in range(count):
        trace = wave[start + bit * samples:start + (bit + 2) * samples]
        axes.plot(time, trace, color="tab:blue", linewidth=0.3, alpha=0.4)
    axes.axvline(0, color="black", linewidth=0.5)
    axes.set_xlabel("time from the sampling instant (ps)")
    axes.set_ylabel("output per volt of input")
    axes.set_title(f"Eye, model at tt, code {best}: PRBS7 at 1.25 Gb/s after\n"
                   f"two poles at 425 MHz, opening {opening:.1f} %", fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots.")
    parser.add_argument("--signoff", type=Path, default=ROOT / "build" / "signoff" / "boost_biquad")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "plots")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    options = parser.parse_args(argv)
    try:
        folder = model_folder(options.signoff)
        elements = json.loads((folder / "model_elements.json").read_text())
        model = Biquad(elements)
        boost_plot(folder, model, options.out / "boost_codes.png")
        phase_plot(folder, options.out / "phase_code.png")
        eye_plot(model, options.out / "eye_model.png")
        corner_plot(options.signoff, options.runs, options.out / "thd_psrr_corners.png")
    except (PlotError, RunError, OSError, ValueError) as error:
        print(f"plots.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
