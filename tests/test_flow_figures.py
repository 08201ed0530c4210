import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
from flow_figures import ReportError, figures  # noqa: E402

LOGS = Path("logs/ihp-sg13g2/medboost_ctrl/base")
REPORTS = Path("reports/ihp-sg13g2/medboost_ctrl/base")

TWO_SHORTS = """violation type: Short
\tsrcs: net3 net7
\tbbox = ( 12.1, 9.45 ) - ( 12.3, 9.65 ) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net3 VSS
\tbbox = ( 20.4, 15.1 ) - ( 20.6, 15.3 ) on Layer Metal3
"""


@pytest.fixture
def work(tmp_path):
    shutil.copytree(CASES / "flow", tmp_path / "flow")
    return tmp_path / "flow"


def run_script(work):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "flow_figures.py"), str(work)],
                          capture_output=True, text=True)


def set_metric(path, key, value):
    metrics = json.loads(path.read_text())
    metrics[key] = value
    path.write_text(json.dumps(metrics))


# known answer

def test_excerpt_gives_its_figures():
    found = figures(CASES / "flow")
    assert found["setup_slack_ns"] == pytest.approx(4.59791)
    assert found["hold_slack_ns"] == pytest.approx(0.112522)
    assert found["route_violations"] == 0
    assert found["setup_slack_slow_ns"] == pytest.approx(4.5979)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.1125)
    assert found["die_area_um2"] == pytest.approx(1323.87)
    assert found["cell_area_um2"] == pytest.approx(479.002)


def test_script_prints_the_figures_for_signoff():
    done = run_script(CASES / "flow")
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["setup_slack_ns"]) == pytest.approx(4.5979)
    assert float(printed["hold_slack_ns"]) == pytest.approx(0.1125)
    assert printed["route_violations"] == "0"


def test_listed_violations_are_counted(work):
    (work / REPORTS / "5_route_drc.rpt").write_text(TWO_SHORTS)
    set_metric(work / LOGS / "5_2_route.json", "detailedroute__route__drc_errors", 2)
    assert figures(work)["route_violations"] == 2


def test_negative_slack_is_reported_as_it_is(work):
    set_metric(work / LOGS / "6_report.json", "finish__timing__hold__ws", -0.0312)
    (work / REPORTS / "6_corners.rpt").write_text("slow setup 4.5979\nslow hold 0.2669\nfast setup 4.8362\n"
                                                  "fast hold -0.0312\n")
    assert figures(work)["hold_slack_ns"] == pytest.approx(-0.0312)


# missing and garbled reports

@pytest.mark.parametrize("report", [LOGS / "6_report.json", LOGS / "5_2_route.json", REPORTS / "6_corners.rpt",
                                    REPORTS / "5_route_drc.rpt"])
def test_missing_report_fails(work, report):
    (work / report).unlink()
    with pytest.raises(ReportError, match="missing"):
        figures(work)
    done = run_script(work)
    assert done.returncode == 1
    assert " = " not in done.stdout


def test_missing_run_fails(tmp_path):
    assert run_script(tmp_path / "nothing").returncode == 1


def test_truncated_metrics_fail(work):
    shutil.copy(CASES / "flow_report_truncated.json", work / LOGS / "6_report.json")
    with pytest.raises(ReportError, match="not JSON"):
        figures(work)
    assert run_script(work).returncode == 1


@pytest.mark.parametrize("value", ["N/A", None, True, float("inf")])
def test_slack_that_is_no_number_fails(work, value):
    set_metric(work / LOGS / "6_report.json", "finish__timing__setup__ws", value)
    with pytest.raises(ReportError, match="no number"):
        figures(work)


def test_metric_left_out_fails(work):
    path = work / LOGS / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__antenna__violating__nets": 0}))
    with pytest.raises(ReportError, match="detailedroute__route__drc_errors"):
        figures(work)


def test_corner_left_out_fails(work):
    (work / REPORTS / "6_corners.rpt").write_text("slow setup 4.5979\nslow hold 0.2669\n")
    with pytest.raises(ReportError, match="fast setup, fast hold"):
        figures(work)


def test_garbled_corner_line_fails(work):
    (work / REPORTS / "6_corners.rpt").write_text("slow setup 4.5979\nslow hold 0.2669\nfast setup INF\n"
                                                  "fast hold 0.1125\n")
    with pytest.raises(ReportError, match="unread line"):
        figures(work)


def test_corners_that_disagree_with_the_flow_fail(work):
    set_metric(work / LOGS / "6_report.json", "finish__timing__setup__ws", 3.9)
    with pytest.raises(ReportError, match="worst setup slack"):
        figures(work)


def test_violation_count_that_disagrees_with_the_list_fails(work):
    (work / REPORTS / "5_route_drc.rpt").write_text(TWO_SHORTS)
    with pytest.raises(ReportError, match="routing violations"):
        figures(work)


def test_usage_without_a_folder():
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "flow_figures.py")], capture_output=True, text=True)
    assert done.returncode == 2
