# ============================================================================
# flow_reports.py: figures from the OpenROAD flow's final reports
# ============================================================================

import math
import re

CORNERS = ("slow", "fast")
CHECKS  = ("setup", "hold")

# report_worst_slack prints four decimals, as do the tables of each corner
AGREEMENT_NS = 1.5e-4

VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DONE_LINE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
DRC_ENTRY_LINE  = re.compile(r"^\s*violation type:", re.MULTILINE)

SECTION_LINE = re.compile(r"^corner (\S+) (setup|hold)$")
HEADER_LINE  = re.compile(r"^Group\s+Slack$")
DASH_LINE    = re.compile(r"^-+$")
GROUP_LINE   = re.compile(r"^(\S.*?)\s+(\S+)$")
WORST_LINE   = re.compile(r"^worst slack (max|min) (\S+)$")


class FlowReportError(ValueError):
    pass


def parse_slack(text):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"slack is not a number: {text!r}") from None
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowReportError(f"slack out of range: {text!r}")
    return value


# ----------------------------------------------------------------------------
# Detailed routing
# ----------------------------------------------------------------------------

def route_violations(route_log, drc_report):
    """DRC violations left by the last detailed routing pass.

    The route log's count is taken after its last pass and must match the
    entries of the DRC report, which the router leaves empty when clean.
    """
    counts = list(VIOLATIONS_LINE.finditer(route_log))
    if not counts:
        raise FlowReportError("route log has no violation count")
    last = counts[-1]
    if not ROUTE_DONE_LINE.search(route_log, last.end()):
        raise FlowReportError("detailed routing did not complete after its last count")

    violations = int(last.group(1))
    entries = len(DRC_ENTRY_LINE.findall(drc_report))
    if entries != violations:
        raise FlowReportError(f"route log counts {violations} violations, DRC report lists {entries}")
    return violations


# ----------------------------------------------------------------------------
# Corner slack
# ----------------------------------------------------------------------------

def corner_slacks(report, corners=CORNERS):
    """Worst slack by corner and check, and the flow's worst over all corners.

    Returns ({(corner, check): slack}, {check: slack}).
    """
    by_corner = {}
    overall = {}
    section = None
    expect_header = False

    for number, raw in enumerate(report.splitlines(), start=1):
        line = raw.strip()
        where = f"line {number}"
        if not line:
            continue

        match = SECTION_LINE.match(line)
        if match:
            section = (match.group(1), match.group(2))
            if section in by_corner:
                raise FlowReportError(f"{where}: corner {section[0]} {section[1]} given twice")
            by_corner[section] = []
            expect_header = True
            continue

        if line == "all corners":
            section = "all"
            continue

        if expect_header:
            if HEADER_LINE.match(line):
                continue
            if DASH_LINE.match(line):
                expect_header = False
                continue
            raise FlowReportError(f"{where}: expected the slack table header, got {line!r}")

        if section == "all":
            match = WORST_LINE.match(line)
            if not match:
                raise FlowReportError(f"{where}: unparsed line {line!r}")
            check = "setup" if match.group(1) == "max" else "hold"
            if check in overall:
                raise FlowReportError(f"{where}: worst {check} slack given twice")
            overall[check] = parse_slack(match.group(2))
            continue

        if section is None:
            raise FlowReportError(f"{where}: line outside any section {line!r}")
        match = GROUP_LINE.match(line)
        if not match:
            raise FlowReportError(f"{where}: unparsed line {line!r}")
        by_corner[section].append(parse_slack(match.group(2)))

    worst = {}
    for corner in corners:
        for check in CHECKS:
            slacks = by_corner.get((corner, check))
            if not slacks:
                raise FlowReportError(f"no {check} slack at corner {corner}")
            worst[corner, check] = min(slacks)
    extra = sorted(set(by_corner) - set(worst))
    if extra:
        raise FlowReportError(f"unexpected sections {extra}")
    for check in CHECKS:
        if check not in overall:
            raise FlowReportError(f"no worst {check} slack over all corners")
    return worst, overall


def worst_slacks(report, corners=CORNERS):
    """Worst setup and hold slack over the corners, in ns.

    The minimum over the corners must agree with the flow's own worst slack
    over all corners, to catch a corner missing from the report.
    """
    by_corner, overall = corner_slacks(report, corners)
    worst = {}
    for check in CHECKS:
        worst[check] = min(by_corner[corner, check] for corner in corners)
        if abs(worst[check] - overall[check]) > AGREEMENT_NS:
            raise FlowReportError(
                f"worst {check} slack {worst[check]} over the corners differs from the flow's {overall[check]}")
    return worst["setup"], worst["hold"]
