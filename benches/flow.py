# ============================================================================
# flow.py: routed logic's DRC count and worst slack
# ============================================================================

import argparse
import os
import signal
import subprocess
import shutil
import sys
from pathlib import Path

ROOT        = Path(__file__).resolve().parent.parent
STEP_FOLDER = Path("sky130hd") / "adc_digital" / "base"
OUTPUTS     = ("logs", "objects", "reports", "results")

sys.path.insert(0, str(ROOT / "python"))

from rawcurrent.flow_reports import FlowReportError, route_violations, worst_slacks  # noqa: E402


def read_report(path):
    if not path.is_file():
        raise FlowReportError(f"missing report {path}")
    return path.read_text()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", type=Path,
                        help="flow build folder (default: flow under $SIGNOFF_DIR)")
    parser.add_argument("--timeout-minutes", type=float, default=25)
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of an earlier run")
    args = parser.parse_args()

    if args.build is None:
        if "SIGNOFF_DIR" not in os.environ:
            parser.error("--build or SIGNOFF_DIR must name the build folder")
        args.build = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    build = args.build.resolve()
    build.mkdir(parents=True, exist_ok=True)

    # Flow run
    # The flow's make would keep an earlier run's results, so they are
    # removed to avoid reading stale reports. The flow's log goes to a file
    # of its own, so that none of its lines is taken for a figure.
    if not args.reports_only:
        for output in OUTPUTS:
            shutil.rmtree(build / output, ignore_errors=True)
        log_path = build / "flow.log"
        with open(log_path, "w") as log:
            process = subprocess.Popen(["bash", str(ROOT / "flow" / "run.sh"), str(build)], cwd=ROOT,
                                       stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
            try:
                returncode = process.wait(timeout=args.timeout_minutes * 60)
            except subprocess.TimeoutExpired:
                # The flow's make, yosys and openroad run in the script's own
                # process group, so the whole group is stopped.
                os.killpg(process.pid, signal.SIGTERM)
                process.wait()
                print(f"flow timed out after {args.timeout_minutes} minutes, log in {log_path}", file=sys.stderr)
                return 1
        if returncode != 0:
            tail = log_path.read_text().splitlines()[-30:]
            print("\n".join(tail), file=sys.stderr)
            print(f"flow failed with exit code {returncode}, log in {log_path}", file=sys.stderr)
            return 1

    # Reports
    try:
        violations = route_violations(read_report(build / "logs" / STEP_FOLDER / "5_2_route.log"),
                                      read_report(build / "reports" / STEP_FOLDER / "5_route_drc.rpt"))
        setup, hold = worst_slacks(read_report(build / "reports" / STEP_FOLDER / "6_corner_slack.rpt"))
    except FlowReportError as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
