import json
import shutil

import pytest

from conftest import ROOT
from flow import run

CASES = ROOT / "tests" / "cases"


def reversed_paths(text):
    head, *blocks = text.split("Startpoint:")
    return head + "".join("Startpoint:" + block for block in reversed(blocks))


def test_slack_known_answer():
    setup, hold = run.worst_slacks(CASES / "flow_slack.rpt", "fast")
    assert setup == pytest.approx(693.2427, abs=1e-6)
    assert hold == pytest.approx(0.0874, abs=1e-6)


def test_violated_slack_keeps_its_sign():
    setup, hold = run.worst_slacks(CASES / "flow_slack_violated.rpt", "slow")
    assert setup == pytest.approx(688.1250, abs=1e-6)
    assert hold == pytest.approx(-0.0412, abs=1e-6)


def test_worst_path_picked_in_either_order(tmp_path):
    report = tmp_path / "slack_fast.rpt"
    report.write_text(reversed_paths((CASES / "flow_slack.rpt").read_text()))
    assert run.worst_slacks(report, "fast") == pytest.approx((693.2427, 0.0874), abs=1e-6)


@pytest.mark.parametrize("old, new", [
    ("693.2427   slack (MET)", "-693.2427   slack (MET)"),
    ("0.0874   slack (MET)", "abc   slack (MET)"),
    ("0.0874   slack (MET)", "0.0874   slack"),
    ("worst slack min 0.0874", "worst slack min 0.3004"),
    ("worst slack min 0.0874", "worst slack min INF"),
    ("worst slack min 0.0874\n", ""),
    ("Corner: fast\n\n    Delay      Time   Description\n---", "Corner: slow\n\n    Delay      Time   Description\n---"),
    ("Path Type: min", "Path Type: unknown"),
])
def test_garbled_slack_report_fails(tmp_path, old, new):
    text = (CASES / "flow_slack.rpt").read_text()
    assert old in text
    report = tmp_path / "slack_fast.rpt"
    report.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError):
        run.worst_slacks(report, "fast")


def test_report_without_paths_fails(tmp_path):
    report = tmp_path / "slack_fast.rpt"
    report.write_text("worst slack max 1e+30\nworst slack min 1e+30\nNo paths found.\n")
    with pytest.raises(ValueError):
        run.worst_slacks(report, "fast")


def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(OSError):
        run.worst_slacks(tmp_path / "slack_fast.rpt", "fast")


def test_route_violations_known_answer():
    assert run.route_violations(CASES / "flow_route.json") == (3, 1)


@pytest.mark.parametrize("key, value", [
    ("detailedroute__route__drc_errors", None),
    ("detailedroute__antenna__violating__nets", -1),
    ("detailedroute__route__drc_errors", "0"),
])
def test_missing_or_unrun_route_count_fails(tmp_path, key, value):
    metrics = json.loads((CASES / "flow_route.json").read_text())
    if value is None:
        del metrics[key]
    else:
        metrics[key] = value
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps(metrics))
    with pytest.raises(ValueError):
        run.route_violations(path)


def test_garbled_route_metrics_fail(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text((CASES / "flow_route.json").read_text()[:80])
    with pytest.raises(ValueError):
        run.route_violations(path)


def test_drc_markers_known_answer():
    assert run.drc_markers(CASES / "flow_drc.lyrdb") == 2


def test_drc_report_without_items_fails(tmp_path):
    text = (CASES / "flow_drc.lyrdb").read_text()
    path = tmp_path / "6_drc.lyrdb"
    path.write_text(text[:text.index(" <items>")] + "</report-database>\n")
    with pytest.raises(ValueError):
        run.drc_markers(path)


def test_truncated_drc_report_fails(tmp_path):
    path = tmp_path / "6_drc.lyrdb"
    path.write_text((CASES / "flow_drc.lyrdb").read_text()[:600])
    with pytest.raises(run.ElementTree.ParseError):
        run.drc_markers(path)


def flow_folders(tmp_path, slack):
    """Report and log folders of a flow run, with the given slack report for each corner."""
    reports = tmp_path / "reports"
    logs = tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    shutil.copy(CASES / "flow_drc.lyrdb", reports / "6_drc.lyrdb")
    for corner, case in slack.items():
        shutil.copy(CASES / case, reports / f"slack_{corner}.rpt")
    return reports, logs


def test_figures_add_every_violation(tmp_path):
    reports, logs = flow_folders(tmp_path, {"slow": "flow_slack_violated.rpt", "fast": "flow_slack.rpt"})
    found = run.figures(reports, logs)
    assert found["violations"] == 6
    assert found["setup_slack_slow_ns"] == pytest.approx(688.1250, abs=1e-6)
    assert found["hold_slack_slow_ns"] == pytest.approx(-0.0412, abs=1e-6)
    assert found["setup_slack_fast_ns"] == pytest.approx(693.2427, abs=1e-6)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.0874, abs=1e-6)


def test_figures_fail_without_a_corner(tmp_path):
    reports, logs = flow_folders(tmp_path, {"fast": "flow_slack.rpt"})
    with pytest.raises(OSError):
        run.figures(reports, logs)


def test_path_without_corner_fails(tmp_path):
    report = tmp_path / "slack_fast.rpt"
    report.write_text((CASES / "flow_slack.rpt").read_text().replace("Corner: fast\n", "", 1))
    with pytest.raises(ValueError):
        run.worst_slacks(report, "fast")
