# ----------------------------------------------------------------------------
# test_records.py  Tests of the reading of the recorded sweeps
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

REPO  = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"

spec = importlib.util.spec_from_file_location("records", REPO / "benches" / "records" / "records.py")
records = importlib.util.module_from_spec(spec)
spec.loader.exec_module(records)


def test_figures_known_answer():
    figures = records.read_figures(CASES / "records_f0.log", ["f0_mhz", "itune_ua"])
    assert figures["f0_mhz"] == pytest.approx(370.496)
    assert figures["itune_ua"] == pytest.approx(50.786)


def test_figure_missing_fails():
    with pytest.raises(records.RecordError, match="prints no vn_uvrms"):
        records.read_figures(CASES / "records_f0.log", ["f0_mhz", "vn_uvrms"])


def test_figure_garbled_fails():
    with pytest.raises(records.RecordError, match="not a number"):
        records.read_figures(CASES / "records_f0_garbled.log", ["f0_mhz"])


def test_log_missing_fails(tmp_path):
    with pytest.raises(records.RecordError, match="cannot read"):
        records.read_figures(tmp_path / "run.log", ["f0_mhz"])


def test_one_log_needs_exactly_one_run(tmp_path):
    with pytest.raises(records.RecordError, match="found 0"):
        records.one_log(tmp_path, "f0_hold")
    for name in ("tt_a", "tt_b"):
        (tmp_path / "spec" / "f0_hold" / name).mkdir(parents=True)
        (tmp_path / "spec" / "f0_hold" / name / "run.log").write_text("f0_mhz = 1\n")
    with pytest.raises(records.RecordError, match="found 2"):
        records.one_log(tmp_path, "f0_hold")


def test_drift_sign_and_size():
    assert records.drift_pct(426.0) == pytest.approx(6.5)
    assert records.drift_pct(370.5) == pytest.approx(-7.375)
