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


def test_missing_and_garbled_inputs(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_transistor(tmp_path, 0)
    (tmp_path / "transistor_ac_code0").write_text("1e6 0.1\n2e6 0.1\n")
    with pytest.raises(plots.PlotError):
        plots.read_transistor(tmp_path, 0)
