# ----------------------------------------------------------------------------
# test_runs_tables.py  the run readers and the datasheet's characteristics
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import runs  # noqa: E402
import tables  # noqa: E402


def write_log(run, bench, where, text, log="run.log"):
    folder = run / "spec" / bench / where
    folder.mkdir(parents=True, exist_ok=True)
    (folder / log).write_text(text)


def test_read_printed_takes_the_last_value(tmp_path):
    write_log(tmp_path, "psrr", "tt", "psrr_db = 70.5\nother = 1\npsrr_db = 61.25\n")
    assert runs.read_printed(tmp_path, "psrr", "tt", "psrr_db") == 61.25


def test_missing_and_garbled_figures_fail(tmp_path):
    write_log(tmp_path, "psrr", "tt", "psrr_db = 70.5\nthd_dbc = nan?\n")
    with pytest.raises(runs.RunError):
        runs.read_printed(tmp_path, "psrr", "tt", "power_mw")
    with pytest.raises(runs.RunError):
        runs.read_printed(tmp_path, "psrr", "fast_cold", "psrr_db")
    with pytest.raises(runs.RunError):
        runs.read_printed(tmp_path, "psrr", "tt", "thd_dbc")
    with pytest.raises(runs.RunError):
        runs.samples(tmp_path, "psrr")


def test_samples_in_numeric_order(tmp_path):
    for sample in (10, 2, 1):
        write_log(tmp_path, "psrr", f"tt_sample_{sample}", "psrr_db = 60\n")
    assert runs.samples(tmp_path, "psrr") == ["tt_sample_1", "tt_sample_2", "tt_sample_10"]


def test_spread_picks_the_worst_in_both_orders():
    assert tables.spread({"tt": 1.0, "slow_hot": 3.0}, "max") == (1.0, 3.0, "slow_hot")
    assert tables.spread({"slow_hot": 3.0, "tt": 1.0}, "max") == (1.0, 3.0, "slow_hot")
    assert tables.spread({"tt": 1.0, "slow_hot": 3.0}, "min") == (1.0, 3.0, "tt")
    assert tables.spread({"slow_hot": 3.0, "tt": 1.0}, "min") == (1.0, 3.0, "tt")
    assert tables.spread({"tt": -49.0, "fast_cold": -65.9}, "max")[2] == "tt"
    with pytest.raises(runs.RunError):
        tables.spread({}, "max")
    with pytest.raises(runs.RunError):
        tables.spread({"tt": 1.0}, "worst")


def test_figures_of_a_command_and_of_another_plot(tmp_path):
    write_log(tmp_path, "overload", "tt", "gain_err = 3\ntran4.gain_err_db = 0.095\n")
    assert runs.read_printed(tmp_path, "overload", "tt", "gain_err_db") == 0.095
    write_log(tmp_path, "vce", "tt", "vce_max_v = 1.2\n", "command.log")
    row = next(row for row in tables.EVERY_CORNER if row.bench == "vce")
    assert tables.value_at(tmp_path, row, "tt") == 1.2


def test_characteristics_fail_on_a_missing_corner(tmp_path):
    for corner in tables.CORNERS[:-1]:
        write_log(tmp_path, "ac", corner, "f0_err_pct = 0.1\n")
    with pytest.raises(runs.RunError):
        tables.characteristics(tmp_path, "a test run")


def test_codes_table_known_targets(tmp_path):
    write_log(tmp_path, "ac", "tt", "".join(f"boost_c{code}_db = {code * 1.5}\n" for code in range(8)))
    write_log(tmp_path, "model", "tt",
              "".join(f"boost_code{code}_db = {code * 1.6}\n" for code in range(8)), "command.log")
    text = tables.codes(tmp_path, "a test run")
    assert "     - 3.300\n     - 12.67\n     - 10.50\n     - 11.20" in text
    assert "     - 0.471\n     - 3.35\n" in text
    assert "from a test run" in text


def test_offset_rms_worst_and_input_referred(tmp_path):
    for sample, value in ((1, 1.0), (2, -3.0), (3, 1.0)):
        write_log(tmp_path, "offset", f"tt_sample_{sample}", f"out_diff_mv = {value}\n")
    write_log(tmp_path, "ac", "tt", "gain_dc = -20.0\n")
    figures = tables.offset_figures(tmp_path)
    assert figures["rms_mv"] == pytest.approx((11 / 3) ** 0.5)
    assert figures["worst_mv"] == 3.0 and figures["worst_place"] == "tt_sample_2"
    assert figures["worst_mv"] / figures["gain"] == pytest.approx(30.0)


def test_offset_worst_either_sign_order(tmp_path):
    for sample, value in ((1, -0.2), (2, 0.5)):
        write_log(tmp_path, "offset", f"tt_sample_{sample}", f"out_diff_mv = {value}\n")
    write_log(tmp_path, "ac", "tt", "gain_dc = -21.3\n")
    assert tables.offset_figures(tmp_path)["worst_place"] == "tt_sample_2"
    write_log(tmp_path, "offset", "tt_sample_1", "out_diff_mv = -0.7\n")
    assert tables.offset_figures(tmp_path)["worst_place"] == "tt_sample_1"


def test_model_poles_table_every_corner(tmp_path):
    for corner in tables.CORNERS:
        write_log(tmp_path, "ac", corner, "itune_ua = 50.5\ncode0_1g25_db = -6.54\n")
        write_log(tmp_path, "model", corner, "wn_mhz = 448\npole_fn_mhz = 601.2\npole_q = 0.95\n"
                  "real_pole_mhz = 700\nbuffer_pole_mhz = 5000\ncode0_1g25_db = -6.4\n"
                  "code0_1g25_noleak_db = -18.1\n", "command.log")
    text = tables.model_poles(tmp_path, "a test run")
    assert "   * - lowest pole pair (MHz)\n" + "     - 601\n" * 5 in text
    assert "     - -6.5\n" in text and "     - -18.1\n" in text
    (tmp_path / "spec" / "model" / "fast_hot" / "command.log").write_text("wn_mhz = 448\n")
    with pytest.raises(runs.RunError):
        tables.model_poles(tmp_path, "a test run")
