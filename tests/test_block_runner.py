# ----------------------------------------------------------------------------
# test_block_runner.py  Tests of the block bench log parsing
# ----------------------------------------------------------------------------

import importlib.util
import struct
from pathlib import Path

import pytest

REPO   = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "benches" / "blocks" / "run.py"

spec = importlib.util.spec_from_file_location("block_runner", SCRIPT)
runner = importlib.util.module_from_spec(spec)
spec.loader.exec_module(runner)

DECK = """\
.control
*              figure                     lowest   highest
set limits = ( vcm_v                      1.25     1.65
+              phase_margin_deg           50       180
+            )
let missing = -1.2345e99
.endc
"""

GOOD_LOG = """\
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
vcm_v = 1.40586
check vcm_v pass, limits 1.25 1.65
phase_margin_deg = 88.2103
check phase_margin_deg pass, limits 50 180
"""


# ----------------------------------------------------------------------------
# Limits table
# ----------------------------------------------------------------------------
def test_limits_table():
    limits = runner.read_limits(DECK)
    assert limits == {"vcm_v": (1.25, 1.65), "phase_margin_deg": (50.0, 180.0)}


def test_limits_table_with_a_missing_bound():
    deck = DECK.replace("50       180", "50")
    with pytest.raises(ValueError):
        runner.read_limits(deck)


def test_deck_without_limits():
    assert runner.read_limits(".control\nop\n.endc\n") == {}


# ----------------------------------------------------------------------------
# Log lines
# ----------------------------------------------------------------------------
def test_known_lines():
    limits = runner.read_limits(DECK)
    figures, checks, problems = runner.parse_log(GOOD_LOG, limits)
    assert figures == {"vcm_v": pytest.approx(1.40586), "phase_margin_deg": pytest.approx(88.2103)}
    assert checks == {"vcm_v": True, "phase_margin_deg": True}
    assert problems == []
    assert runner.failed_checks(figures, checks, limits) == []


def test_failed_check():
    limits = runner.read_limits(DECK)
    log = GOOD_LOG.replace("88.2103", "41.5").replace("phase_margin_deg pass", "phase_margin_deg FAIL")
    figures, checks, problems = runner.parse_log(log, limits)
    assert problems == []
    assert runner.failed_checks(figures, checks, limits) == ["phase_margin_deg"]


def test_garbled_number():
    limits = runner.read_limits(DECK)
    figures, checks, problems = runner.parse_log(GOOD_LOG.replace("1.40586", "1.40x86"), limits)
    assert figures["vcm_v"] is None
    assert any("vcm_v" in problem for problem in problems)
    assert "vcm_v" in runner.failed_checks(figures, checks, limits)


def test_missing_value_and_nan():
    limits = runner.read_limits(DECK)
    log = GOOD_LOG.replace("1.40586", "missing").replace("88.2103", "nan")
    figures, checks, problems = runner.parse_log(log, limits)
    assert figures == {"vcm_v": None, "phase_margin_deg": None}
    assert runner.failed_checks(figures, checks, limits) == ["vcm_v", "phase_margin_deg"]


def test_missing_figure_line():
    limits = runner.read_limits(DECK)
    log = "\n".join(line for line in GOOD_LOG.splitlines() if not line.startswith("vcm_v"))
    figures, checks, problems = runner.parse_log(log, limits)
    assert "vcm_v" not in figures
    assert "vcm_v: no figure" in problems
    assert "vcm_v" in runner.failed_checks(figures, checks, limits)


def test_missing_check_line():
    limits = runner.read_limits(DECK)
    log = "\n".join(line for line in GOOD_LOG.splitlines() if not line.startswith("check vcm_v"))
    figures, checks, problems = runner.parse_log(log, limits)
    assert "vcm_v: no check" in problems
    assert "vcm_v" in runner.failed_checks(figures, checks, limits)


def test_pass_line_outside_the_limits():
    limits = runner.read_limits(DECK)
    figures, checks, problems = runner.parse_log(GOOD_LOG.replace("1.40586", "1.9"), limits)
    assert "vcm_v: check line disagrees with the limits" in problems


def test_simulator_failure_lines():
    limits = runner.read_limits(DECK)
    log = GOOD_LOG + "Error: Transient op failed, timestep too small\nop simulation(s) aborted\n"
    figures, checks, problems = runner.parse_log(log, limits)
    assert len(problems) == 2


def test_figure_names_outside_the_table_are_ignored():
    limits = runner.read_limits(DECK)
    figures, checks, problems = runner.parse_log(GOOD_LOG + "crossing = 4.2e7\n", limits)
    assert "crossing" not in figures
    assert problems == []


# ----------------------------------------------------------------------------
# Power-up hints
# ----------------------------------------------------------------------------
RAMP_DECK = """\
*==============================================================================
* ramp_check.sp  test deck
*==============================================================================

.include corner.sp
.include ../../cells/bias.sp
.param itune=50u ramp=0 open=1 t_ramp=100n
vsup sup 0 dc 2.5 pwl(0 {2.5*(1-ramp)} {t_ramp} 2.5)

.control
op
.endc
.end
"""


def raw_file(names, rows):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(names)}d", *row) for row in rows)
    return ("\n".join(header) + "\nBinary:\n").encode() + body


def test_powerup_deck_ramps_and_closes_the_loop():
    text = runner.powerup_deck(RAMP_DECK, runner.BENCHES)
    assert f".include {(REPO / 'cells' / 'bias.sp').resolve()}" in text
    assert ".include corner.sp" in text
    assert "alterparam ramp=1" in text and "alterparam open=0" in text
    assert runner.POWERUP_TRAN in text
    assert "\nop\n" not in text


def test_powerup_deck_without_a_loop_parameter():
    text = runner.powerup_deck(RAMP_DECK.replace(" open=1", ""), runner.BENCHES)
    assert "alterparam open=0" not in text


def test_last_point_of_a_raw_file():
    raw = raw_file(["time", "v(vcm)", "v(xcore.ctl)", "i(vsup)"],
                   [[0, 0, 0, 0], [1e-6, 1.44, 1.62, -3e-3]])
    state = runner.read_last_point(raw)
    assert state == {"time": 1e-6, "v(vcm)": 1.44, "v(xcore.ctl)": 1.62, "i(vsup)": -3e-3}


def test_nodesets_skip_currents_and_branches():
    state = {"time": 1e-6, "v(vcm)": 1.44, "v(xcore.ctl)": 1.62, "i(vsup)": -3e-3,
             "v(vsup#branch)": 1e-3, "v(xbuf.coll_p)": float("nan")}
    assert runner.nodesets(state) == [".nodeset v(vcm)=1.440000e+00",
                                      ".nodeset v(xcore.ctl)=1.620000e+00"]


def test_truncated_raw_file_gives_no_state():
    raw = raw_file(["time", "v(vcm)"], [[0, 0], [1e-6, 1.44]])
    assert runner.read_last_point(raw[:-8]) == {}
