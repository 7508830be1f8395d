"""Tests of the figures that flow/run.py reads from the flow's reports."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
from run import RESULTS, ReportError, figures, route_violations, worst_slacks  # noqa: E402

SCRIPT = ROOT / "flow" / "run.py"
EXCERPT = (ROOT / "tests" / "cases" / "flow_corner_slack.rpt").read_text()

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 45.
[INFO DRT-0199]   Number of violations = {count}.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found {antenna} net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

MARKER = """\
violation type: Short
\tsrcs: net12 net40
\tbbox = ( 61.2, 40.8 ) - ( 61.4, 41.0 ) on Layer Metal2
"""

DEF = "VERSION 5.8 ;\nUNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 160080 160020 ) ;\n"


def swap_corners(text):
    return text.replace("slow", "@").replace("fast", "slow").replace("@", "fast")


def sections(text):
    head, *rest = text.split("=" * 74)
    return head, ["=" * 74 + part for part in rest]


def test_stored_excerpt():
    assert worst_slacks(EXCERPT) == (152.4310, 0.0825)


def test_worse_corner_either_way_round():
    assert worst_slacks(swap_corners(EXCERPT)) == (152.4310, 0.0825)
    head, parts = sections(EXCERPT)
    assert worst_slacks(head + "".join(reversed(parts))) == (152.4310, 0.0825)


def test_violated_slack_is_negative():
    text = EXCERPT.replace("0.0825   slack (MET)", "-0.0140   slack (VIOLATED)")
    assert worst_slacks(text) == (152.4310, -0.014)


def test_missing_corner_fails():
    head, parts = sections(EXCERPT)
    without_fast_hold = head + "".join(p for p in parts if "corner fast hold" not in p)
    with pytest.raises(ReportError, match="fast"):
        worst_slacks(without_fast_hold)


def test_section_without_paths_fails():
    head, parts = sections(EXCERPT)
    parts[1] = parts[1].split("Startpoint")[0] + "No paths found.\n"
    with pytest.raises(ReportError, match="no slack"):
        worst_slacks(head + "".join(parts))


def test_garbled_slack_fails():
    with pytest.raises(ReportError, match="unreadable"):
        worst_slacks(EXCERPT.replace("152.4310   slack", "152.43.10   slack"))


def test_repeated_section_fails():
    head, parts = sections(EXCERPT)
    with pytest.raises(ReportError, match="twice"):
        worst_slacks(head + "".join(parts + parts[:1]))


def test_route_violations_count_markers_and_antennas():
    assert route_violations("", ROUTE_LOG.format(count=0, antenna=0)) == 0
    assert route_violations(MARKER * 2, ROUTE_LOG.format(count=2, antenna=1)) == 3


def test_route_report_at_odds_with_log_fails():
    with pytest.raises(ReportError, match="markers"):
        route_violations(MARKER, ROUTE_LOG.format(count=0, antenna=0))


def test_unfinished_route_log_fails():
    with pytest.raises(ReportError):
        route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n")


def finished_run(folder, slack_report=EXCERPT):
    reports, logs, results = (folder / kind / RESULTS for kind in ("reports", "logs", "results"))
    for path in (reports, logs, results):
        path.mkdir(parents=True)
    if slack_report is not None:
        (reports / "6_corner_slack.rpt").write_text(slack_report)
    (reports / "5_route_drc.rpt").write_text("")
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(count=0, antenna=0))
    (results / "6_final.def").write_text(DEF)
    (folder / "flow.log").write_text("")
    return folder


def test_figures_of_a_run_folder(tmp_path):
    assert figures(finished_run(tmp_path)) == (152.4310, 0.0825, 0, (160.08, 160.02))


def reports_only(folder):
    return subprocess.run([sys.executable, str(SCRIPT), "--reports-only", "--run", str(folder)],
                          capture_output=True, text=True)


def test_script_prints_the_figures(tmp_path):
    result = reports_only(finished_run(tmp_path))
    assert result.returncode == 0
    assert "setup_slack_ns = 152.4310" in result.stdout
    assert "hold_slack_ns = 0.0825" in result.stdout
    assert "route_violations = 0" in result.stdout


@pytest.mark.parametrize("report", [None, "", "corner slow setup report_checks -path_delay max\n???\n"])
def test_script_fails_without_figures(tmp_path, report):
    result = reports_only(finished_run(tmp_path, report))
    assert result.returncode != 0
    assert "=" not in result.stdout
