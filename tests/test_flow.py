# ============================================================================
# test_flow.py: known answers for the flow report parser
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from rawcurrent.flow_reports import FlowReportError, corner_slacks, route_violations, worst_slacks

ROOT        = Path(__file__).resolve().parents[1]
SCRIPT      = ROOT / "benches" / "flow.py"
STEP_FOLDER = Path("sky130hd") / "adc_digital" / "base"

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 98 violations.
[INFO DRT-0199]   Number of violations = 98.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with {count} violations.
[INFO DRT-0199]   Number of violations = {count}.
[INFO DRT-0180] Post processing.
[INFO DRT-0198] Complete detail routing.
"""

DRC_ENTRY = """\
violation type: Metal Spacing
\tsrcs: net:_090_ net:backend_code\\[2\\]
\tbbox = (26.4300, 23.0650) - (26.5950, 23.1750) on Layer met1
"""


def slack_table(corner, check, slacks):
    rows = "".join(f"{group:<38}{slack:>8.4f}\n" for group, slack in slacks.items())
    return f"\ncorner {corner} {check}\nGroup                                    Slack\n{'-' * 46}\n{rows}\n"


def slack_report(slow_setup, slow_hold, fast_setup, fast_hold, overall=None):
    text = (slack_table("slow", "setup", {"asynchronous": 24.6227, "path delay": slow_setup, "clk": 14.565})
            + slack_table("slow", "hold", {"asynchronous": 1.4929, "clk": slow_hold})
            + slack_table("fast", "setup", {"asynchronous": 24.7137, "path delay": fast_setup, "clk": 14.7985})
            + slack_table("fast", "hold", {"asynchronous": 0.4121, "clk": fast_hold}))
    setup, hold = overall or (min(slow_setup, fast_setup), min(slow_hold, fast_hold))
    return text + f"\nall corners\nworst slack max {setup:.4f}\nworst slack min {hold:.4f}\n"


# ----------------------------------------------------------------------------
# Detailed routing
# ----------------------------------------------------------------------------

def test_clean_route_has_empty_drc_report():
    assert route_violations(ROUTE_LOG.format(count=0), "") == 0


def test_violations_come_from_the_last_pass():
    assert route_violations(ROUTE_LOG.format(count=2), DRC_ENTRY * 2) == 2


def test_count_disagreeing_with_drc_report_fails():
    with pytest.raises(FlowReportError):
        route_violations(ROUTE_LOG.format(count=0), DRC_ENTRY)


def test_unfinished_route_fails():
    log = ROUTE_LOG.format(count=0).replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(FlowReportError):
        route_violations(log, "")


def test_route_log_without_count_fails():
    with pytest.raises(FlowReportError):
        route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


# ----------------------------------------------------------------------------
# Corner slack
# ----------------------------------------------------------------------------

def test_known_report():
    by_corner, overall = corner_slacks(slack_report(9.9236, 1.0591, 9.9589, 0.1861))
    assert by_corner["slow", "setup"] == pytest.approx(9.9236)
    assert by_corner["fast", "hold"] == pytest.approx(0.1861)
    assert overall == pytest.approx({"setup": 9.9236, "hold": 0.1861})
    assert worst_slacks(slack_report(9.9236, 1.0591, 9.9589, 0.1861)) == pytest.approx((9.9236, 0.1861))


@pytest.mark.parametrize("slow, fast", [((3.5, 0.8), (7.25, 0.3)), ((7.25, 0.3), (3.5, 0.8))])
def test_worst_corner_is_picked(slow, fast):
    setup, hold = worst_slacks(slack_report(slow[0], slow[1], fast[0], fast[1]))
    assert setup == pytest.approx(3.5)
    assert hold == pytest.approx(0.3)


def test_negative_slack_is_kept():
    assert worst_slacks(slack_report(-0.125, 0.2, 1.0, -0.0421)) == pytest.approx((-0.125, -0.0421))


def test_missing_corner_fails():
    report = slack_report(9.9, 1.0, 9.9, 0.2)
    report = report[:report.index("\ncorner fast hold")] + report[report.index("\nall corners"):]
    with pytest.raises(FlowReportError):
        worst_slacks(report)


def test_overall_worst_disagreeing_with_corners_fails():
    with pytest.raises(FlowReportError):
        worst_slacks(slack_report(9.9, 1.0, 9.9, 0.2, overall=(9.9, 0.1)))


@pytest.mark.parametrize("garbled", [
    ("clk                                    14.5650", "clk                                    14.56.50"),
    ("worst slack min 0.2000", "worst slack min INF"),
    ("worst slack min 0.2000", "worst slack min"),
    ("corner slow hold", "corner slow hold time"),
    ("Group                                    Slack", "Endpoint  Slack"),
])
def test_garbled_report_fails(garbled):
    report = slack_report(9.9, 1.0, 9.9, 0.2)
    assert garbled[0] in report
    with pytest.raises(FlowReportError):
        worst_slacks(report.replace(garbled[0], garbled[1], 1))


def test_empty_report_fails():
    with pytest.raises(FlowReportError):
        worst_slacks("")


# ----------------------------------------------------------------------------
# Bench script
# ----------------------------------------------------------------------------

def write_build(folder, slack_text):
    (folder / "logs" / STEP_FOLDER).mkdir(parents=True)
    (folder / "reports" / STEP_FOLDER).mkdir(parents=True)
    (folder / "logs" / STEP_FOLDER / "5_2_route.log").write_text(ROUTE_LOG.format(count=0))
    (folder / "reports" / STEP_FOLDER / "5_route_drc.rpt").write_text("")
    if slack_text is not None:
        (folder / "reports" / STEP_FOLDER / "6_corner_slack.rpt").write_text(slack_text)


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT), "--build", str(folder), "--reports-only"],
                          capture_output=True, text=True)


def test_script_prints_three_figures(tmp_path):
    write_build(tmp_path, slack_report(9.9236, 1.0591, 9.9589, 0.1861))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["route_violations = 0", "setup_slack_ns = 9.9236",
                                          "hold_slack_ns = 0.1861"]


def test_script_fails_on_missing_report(tmp_path):
    write_build(tmp_path, None)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
