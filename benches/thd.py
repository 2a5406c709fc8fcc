#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# thd.py  Harmonic distortion of a transient differential output
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------
HARMONICS          = range(2, 10)
MIN_PERIODS        = 4
SAMPLES_PER_PERIOD = 512
MIN_FUNDAMENTAL    = 1e-9    # V peak
FLOOR_DBC          = -300.0

# A record that stops a hair short of a period boundary still counts that
# period, because the simulator rounds its final time point.
PERIOD_SLACK       = 1e-6


class MeasurementError(Exception):
    pass


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------
def resolve(name):
    path = Path(name)
    run_dir = os.environ.get("SIGNOFF_DIR")
    if run_dir and not path.is_absolute():
        path = Path(run_dir) / path
    return path


def read_wrdata(path):
    """Time and value columns of an ngspice wrdata file with one vector."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise MeasurementError(f"{path} is not a text file")

    rows = [line.split() for line in lines if line.strip()]
    if rows and not is_number(rows[0][0]):
        rows = rows[1:]
    if not rows:
        raise MeasurementError(f"{path} holds no data")

    for number, row in enumerate(rows, start=1):
        if len(row) != 2:
            raise MeasurementError(
                f"{path}: data row {number} has {len(row)} columns, expected 2")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasurementError(f"{path}: data rows are not all numbers")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds non-finite values")

    time, value = data[:, 0], data[:, 1]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time is not monotonic")

    # Breakpoints repeat a time point. Keep the last value of each.
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], value[keep]


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def harmonic_amplitudes(time, value, freq, settle):
    """Peak amplitude of harmonics 1..9 over the whole periods after settle."""
    if settle < time[0]:
        raise MeasurementError(
            f"settle time {settle:g} s lies before the first sample {time[0]:g} s")

    # The window opens on the first sample at or after the settle time, so
    # nothing from the start-up enters the interpolation.
    after = time >= settle
    time, value = time[after], value[after]
    period = 1.0 / freq
    span = time[-1] - time[0] if time.size else 0.0
    periods = int(np.floor(span / period + PERIOD_SLACK))
    if periods < MIN_PERIODS:
        raise MeasurementError(
            f"{periods} whole periods after {settle:g} s, "
            f"at least {MIN_PERIODS} are needed")

    # Uniform resampling
    count = periods * SAMPLES_PER_PERIOD
    offset = np.arange(count) * (periods * period / count)
    samples = CubicSpline(time, value)(np.minimum(time[0] + offset, time[-1]))

    # DFT at exact harmonic frequencies
    return np.array([
        2.0 / count * abs(np.sum(samples * np.exp(-2j * np.pi * order * freq * offset)))
        for order in range(1, max(HARMONICS) + 1)
    ])


def thd(time, value, freq, settle):
    """THD in dBc and the fundamental's peak-to-peak amplitude in V."""
    amplitude = harmonic_amplitudes(time, value, freq, settle)
    fundamental = amplitude[0]
    if not fundamental > MIN_FUNDAMENTAL:
        raise MeasurementError(
            f"fundamental at {freq:g} Hz is {fundamental:.3g} V, no signal")

    distortion = np.sum(amplitude[np.array(HARMONICS) - 1] ** 2)
    ratio = distortion / fundamental**2
    thd_dbc = max(10.0 * np.log10(ratio), FLOOR_DBC) if ratio > 0 else FLOOR_DBC
    return thd_dbc, 2.0 * fundamental


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="THD of an ngspice wrdata file")
    parser.add_argument("file", help="wrdata file, relative to $SIGNOFF_DIR if set")
    parser.add_argument("--freq", type=float, required=True, help="fundamental, Hz")
    parser.add_argument("--settle", type=float, default=0.0, help="start of the window, s")
    args = parser.parse_args(argv)

    if not (np.isfinite(args.freq) and args.freq > 0):
        parser.error("--freq must be a positive number")
    if not np.isfinite(args.settle):
        parser.error("--settle must be a finite number")

    try:
        time, value = read_wrdata(resolve(args.file))
        thd_dbc, fund_vpp = thd(time, value, args.freq, args.settle)
    except MeasurementError as error:
        print(f"thd.py: error: {error}", file=sys.stderr)
        return 1

    print(f"thd_dbc = {thd_dbc:.3f}")
    print(f"thd_fund_mvpp = {fund_vpp * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
