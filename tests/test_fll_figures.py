# ----------------------------------------------------------------------------
# test_fll_figures.py  figures of the tune_fll flow script
# ----------------------------------------------------------------------------
import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "rtl" / "flow" / "figures.py"
spec = importlib.util.spec_from_file_location("fll_figures", SCRIPT)
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

ROUTE = {
    "detailedroute__route__drc_errors__iter:0": 160,
    "detailedroute__route__drc_errors": 0,
    "detailedroute__antenna__violating__nets": 0,
}
REPORT = {
    "finish__timing__drv__max_slew": 0,
    "finish__timing__drv__max_cap": 0,
    "finish__timing__drv__max_fanout": 0,
    "finish__design__instance__count__stdcell": 483,
    "finish__design__instance__area__stdcell": 7738.42,
}
TIMING = """[INFO RCX-0443] 481 nets finished
slack slow setup 1.2100 hold 0.2794
slack fast setup 2.8403 hold 0.1173
"""


def write_run(folder, route=ROUTE, report=REPORT, timing=TIMING):
    logs = folder / "logs"
    logs.mkdir()
    if route is not None:
        (logs / "5_2_route.json").write_text(route if isinstance(route, str) else json.dumps(route))
    if report is not None:
        (logs / "6_report.json").write_text(report if isinstance(report, str) else json.dumps(report))
    timing_path = folder / "report.log"
    if timing is not None:
        timing_path.write_text(timing)
    return ["--logs", str(logs), "--timing", str(timing_path)]


def printed(capsys):
    lines = capsys.readouterr().out.splitlines()
    return dict(line.split(" = ") for line in lines)


def test_known_run(tmp_path, capsys):
    assert figures.main(write_run(tmp_path)) == 0
    values = printed(capsys)
    assert values["flow_drc_violations"] == "0"
    assert values["flow_setup_slack_ns"] == "1.21"
    assert values["flow_hold_slack_ns"] == "0.1173"
    assert values["flow_hold_slack_slow_ns"] == "0.2794"
    assert values["flow_cells"] == "483"
    assert values["flow_area_um2"] == "7738.42"


def test_negative_slack_is_the_worst(tmp_path, capsys):
    timing = TIMING.replace("hold 0.1173", "hold -0.0420")
    assert figures.main(write_run(tmp_path, timing=timing)) == 0
    assert printed(capsys)["flow_hold_slack_ns"] == "-0.042"


@pytest.mark.parametrize("case", [
    {"route": None},
    {"report": None},
    {"timing": None},
    {"route": "{\"detailedroute__route__drc_errors\": "},
    {"route": {"detailedroute__antenna__violating__nets": 0}},
    {"report": dict(REPORT, finish__design__instance__count__stdcell="483")},
    {"timing": "slack slow setup 1.21 hold 0.28\n"},
    {"timing": "slack slow setup 1.21 hold 0.28\nslack fast setup 1e+30 hold 0.1\n"},
    {"timing": "slack slow setup 1.21 hold 0.28\nslack fast setup NaN hold 0.1\n"},
])
def test_missing_or_garbled_input_fails(tmp_path, capsys, case):
    assert figures.main(write_run(tmp_path, **case)) == 1
    assert capsys.readouterr().out == ""
