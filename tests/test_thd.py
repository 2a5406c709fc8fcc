# ----------------------------------------------------------------------------
# test_thd.py  Tests of the THD post script
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO   = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "benches" / "thd.py"

FREQ   = 50e6
SETTLE = 200e-9
PEAK   = 0.1    # 200 mVppd


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def run(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, env=env)


def measure(path, freq=FREQ, settle=SETTLE):
    result = run(path, "--freq", freq, "--settle", settle)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"thd_dbc", "thd_fund_mvpp"}
    return float(figures["thd_dbc"]), float(figures["thd_fund_mvpp"])


def uneven_time(stop, seed=1):
    """Simulator-like grid with steps between 5 ps and 100 ps."""
    steps = np.random.default_rng(seed).uniform(5e-12, 100e-12, int(stop / 5e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[: np.searchsorted(time, stop) + 1]


def write_wrdata(path, time, value):
    lines = [" time            v(outp)-v(outn)"]
    lines += [f" {t:.8e}  {v:.8e} " for t, v in zip(time, value)]
    path.write_text("\n".join(lines) + "\n")
    return path


def signal(time, harmonics_dbc=(), peak=PEAK, offset=0.0, seed=2):
    """Sine with harmonics (order, dBc) at fixed random phases."""
    phases = np.random.default_rng(seed).uniform(0, 2 * np.pi, 16)
    value = offset + peak * np.sin(2 * np.pi * FREQ * time + phases[1])
    for order, dbc in harmonics_dbc:
        value += peak * 10 ** (dbc / 20) * np.sin(2 * np.pi * order * FREQ * time + phases[order])
    return value


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_pure_sine(tmp_path):
    time = uneven_time(SETTLE + 10.5 / FREQ)
    thd_dbc, fund_mvpp = measure(write_wrdata(tmp_path / "thd.txt", time, signal(time)))
    assert thd_dbc < -100
    assert fund_mvpp == pytest.approx(200.0, abs=0.01)


def test_second_and_third(tmp_path):
    time = uneven_time(SETTLE + 10.5 / FREQ)
    value = signal(time, [(2, -30), (3, -40)])
    thd_dbc, fund_mvpp = measure(write_wrdata(tmp_path / "thd.txt", time, value))
    assert thd_dbc == pytest.approx(10 * np.log10(1e-3 + 1e-4), abs=0.01)
    assert thd_dbc == pytest.approx(-29.59, abs=0.01)
    assert fund_mvpp == pytest.approx(200.0, abs=0.01)


@pytest.mark.parametrize("order, dbc, expected", [
    (2, -30, -30.0),
    (9, -40, -40.0),
    (10, -20, None),
])
def test_harmonic_range(tmp_path, order, dbc, expected):
    time = uneven_time(SETTLE + 8 / FREQ)
    value = signal(time, [(order, dbc)])
    thd_dbc, _ = measure(write_wrdata(tmp_path / "thd.txt", time, value))
    if expected is None:
        assert thd_dbc < -100
    else:
        assert thd_dbc == pytest.approx(expected, abs=0.01)


def test_amplitude_scaling(tmp_path):
    time = uneven_time(SETTLE + 6 / FREQ)
    small = measure(write_wrdata(tmp_path / "small.txt", time,
                                 signal(time, [(3, -35)], peak=0.05)))
    large = measure(write_wrdata(tmp_path / "large.txt", time,
                                 signal(time, [(3, -35)], peak=0.15)))
    assert small[1] == pytest.approx(100.0, abs=0.01)
    assert large[1] == pytest.approx(300.0, abs=0.01)
    assert small[0] == pytest.approx(-35.0, abs=0.01)
    assert large[0] == pytest.approx(-35.0, abs=0.01)


def test_offset_and_start_transient_ignored(tmp_path):
    """A burst before the settle time and a common offset must not count."""
    time = uneven_time(SETTLE + 5.3 / FREQ)
    value = signal(time, [(2, -40)], offset=1.45)
    burst = time < SETTLE
    value[burst] += 0.5 * np.sign(np.sin(2 * np.pi * 3.3 * FREQ * time[burst]))
    thd_dbc, fund_mvpp = measure(write_wrdata(tmp_path / "thd.txt", time, value))
    assert thd_dbc == pytest.approx(-40.0, abs=0.01)
    assert fund_mvpp == pytest.approx(200.0, abs=0.01)


def test_repeated_time_points(tmp_path):
    time = uneven_time(SETTLE + 5 / FREQ)
    time = np.sort(np.concatenate((time, time[100::400])))
    value = signal(time, [(2, -30)])
    thd_dbc, _ = measure(write_wrdata(tmp_path / "thd.txt", time, value))
    assert thd_dbc == pytest.approx(-30.0, abs=0.01)


def test_relative_to_run_folder(tmp_path):
    time = uneven_time(SETTLE + 5 / FREQ)
    write_wrdata(tmp_path / "thd.txt", time, signal(time, [(2, -30)]))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run("thd.txt", "--freq", FREQ, "--settle", SETTLE, env=env)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("thd_dbc = ")
    assert float(result.stdout.split()[2]) == pytest.approx(-30.0, abs=0.01)


def test_ngspice_wrdata(tmp_path):
    """The real file format, from ngspice: a 2nd harmonic 30 dB down."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = tmp_path / "thd.sp"
    deck.write_text(f"""* wrdata format
v1 outp mid sin(0 {PEAK / 2} {FREQ})
v2 mid  0   sin(0 {PEAK * 10**-1.5} {2 * FREQ})
v3 outn 0   sin(0 {-PEAK / 2} {FREQ})
r1 outp 0 1k
r2 outn 0 1k
.control
set num_threads=1
tran 10p 300n 0 20p
set wr_singlescale
set wr_vecnames
wrdata thd.txt v(outp)-v(outn)
.endc
.end
""")
    result = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    output = tmp_path / "thd.txt"
    assert output.read_text().split()[:2] == ["time", "v(outp)-v(outn)"]
    thd_dbc, fund_mvpp = measure(output, settle=100e-9)
    assert thd_dbc == pytest.approx(-30.0, abs=0.02)
    assert fund_mvpp == pytest.approx(200.0, abs=0.05)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------
def failure(tmp_path, text, freq=FREQ, settle=SETTLE):
    path = tmp_path / "thd.txt"
    if text is not None:
        path.write_text(text)
    result = run(path, "--freq", freq, "--settle", settle)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert "thd_dbc" not in result.stdout
    return result.stderr


def sine_text(periods, value=None):
    time = uneven_time(SETTLE + periods / FREQ)
    lines = [" time            v(outp)-v(outn)"]
    values = signal(time) if value is None else np.full(time.size, value)
    lines += [f" {t:.8e}  {v:.8e} " for t, v in zip(time, values)]
    return "\n".join(lines) + "\n"


def test_missing_file(tmp_path):
    assert "cannot read" in failure(tmp_path, None)


def test_empty_file(tmp_path):
    assert "no data" in failure(tmp_path, "")


def test_header_only(tmp_path):
    assert "no data" in failure(tmp_path, " time            v(outp)-v(outn)\n")


def test_garbled_row(tmp_path):
    text = sine_text(6).replace("\n 2", "\n 2x", 1)
    assert "not all numbers" in failure(tmp_path, text)


def test_wrong_column_count(tmp_path):
    lines = sine_text(6).splitlines()
    lines[50] += " 1.0"
    assert "columns" in failure(tmp_path, "\n".join(lines))


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_non_finite(tmp_path, word):
    lines = sine_text(6).splitlines()
    lines[300] = lines[300].split()[0] + " " + word
    assert "non-finite" in failure(tmp_path, "\n".join(lines))


def test_time_backwards(tmp_path):
    lines = sine_text(6).splitlines()
    lines[20], lines[21] = lines[21], lines[20]
    assert "monotonic" in failure(tmp_path, "\n".join(lines))


def test_too_few_periods(tmp_path):
    assert "3 whole periods" in failure(tmp_path, sine_text(3.9))


def test_settle_beyond_record(tmp_path):
    assert "whole periods" in failure(tmp_path, sine_text(6), settle=1e-6)


@pytest.mark.parametrize("level", [0.0, 1.45])
def test_zero_fundamental(tmp_path, level):
    assert "no signal" in failure(tmp_path, sine_text(6, value=level))


def test_bad_frequency(tmp_path):
    path = tmp_path / "thd.txt"
    path.write_text(sine_text(6))
    for freq in ("0", "-50e6", "nan"):
        result = run(path, "--freq", freq, "--settle", SETTLE)
        assert result.returncode != 0
        assert "--freq" in result.stderr
