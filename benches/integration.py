#!/usr/bin/env python3
# ============================================================================
# integration.py: codes and run cost of the short staircase
# ============================================================================

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from rawcurrent.conversion import staircase_record, worst_code_error  # noqa: E402
from rawcurrent.linearity import MeasurementError  # noqa: E402

RECORD = "integration.data"
LOG    = "run.log"
STEPS  = 16

USAGE = {
    "analysis_s":        r"Total analysis time \(seconds\)",
    "accepted_points":   r"Accepted timepoints",
    "rejected_points":   r"Rejected timepoints",
    "newton_iterations": r"Transient iterations",
}


def measure(folder, vdd):
    return staircase_record(folder / RECORD, vdd, STEPS)


def usage(folder):
    """Figures of the run's rusage report, the last one if the log holds more."""
    try:
        text = (folder / LOG).read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"{LOG}: {error.strerror}") from None
    figures = {}
    for name, label in USAGE.items():
        found = re.findall(rf"(?m)^{label} = (\S+)", text)
        if not found:
            raise MeasurementError(f"{LOG} holds no '{label.replace(chr(92), '')}' line, so the run did not finish")
        figures[name] = float(found[-1])
    return figures


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        ideal, returned, trim = measure(folder, vdd)
        error = worst_code_error(ideal, returned)
        cost = usage(folder)
    except MeasurementError as failure:
        sys.exit(f"integration: {failure}")

    print("ideal codes: " + ",".join(str(code) for code in ideal))
    print("codes: " + ",".join(str(code) for code in returned))
    print(f"max_error_lsb = {error}")
    print(f"trim_code = {trim}")
    for name, value in cost.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
