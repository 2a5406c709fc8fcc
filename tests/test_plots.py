# ----------------------------------------------------------------------------
# test_plots.py  readers and figures of the datasheet plots
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import plots  # noqa: E402


def test_ideal_boost_at_f0():
    for code in (0, 7):
        gain = abs(plots.ideal_response(np.array([plots.F0]), code)[0]) / plots.A_DC
        assert 20 * np.log10(gain) == pytest.approx(20 * np.log10(1 + 3.3 * code / 7), abs=1e-9)


def test_relative_db_known_answer():
    frequency = np.array([1e6, 1e8, 1e9])
    response = np.array([0.1, 0.2, 0.05])
    assert plots.relative_db(frequency, response) == pytest.approx([0.0, 6.0206, -6.0206], abs=1e-3)


def test_read_row(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nthd,tt,-65.4,dBc,schematic\npsrr,tt,61.0,dB,schematic\n")
    assert plots.read_row(tmp_path, "thd") == -65.4
    assert plots.read_row(tmp_path, "psrr") == 61.0
    with pytest.raises(plots.PlotError):
        plots.read_row(tmp_path, "power")


def test_missing_and_garbled_inputs(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_row(tmp_path, "thd")
    with pytest.raises(plots.PlotError):
        plots.read_transistor(tmp_path, 0)
    (tmp_path / "transistor_ac_code0").write_text("1e6 0.1\n2e6 0.1\n")
    with pytest.raises(plots.PlotError):
        plots.read_transistor(tmp_path, 0)


def test_read_row_by_corner(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nthd,tt,-65.4,dBc,schematic\nthd,fast_cold,-48.9,dBc,schematic\n")
    assert plots.read_row(tmp_path, "thd", "fast_cold") == -48.9
    assert plots.read_row(tmp_path, "thd", "tt") == -65.4
    with pytest.raises(plots.PlotError):
        plots.read_row(tmp_path, "thd")


def test_read_printed(tmp_path):
    folder = tmp_path / "spec" / "psrr" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("psrr_db = 70.5\nother = 1\npsrr_db = 61.25\n")
    assert plots.read_printed(tmp_path, "psrr", "tt", "psrr_db") == 61.25
    with pytest.raises(plots.PlotError):
        plots.read_printed(tmp_path, "psrr", "tt", "thd_dbc")
    with pytest.raises(plots.PlotError):
        plots.read_printed(tmp_path, "psrr", "fast_cold", "psrr_db")
