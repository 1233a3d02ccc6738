#!/usr/bin/env python3
# ============================================================================
# staircase.py: code errors of the 64-step staircase record
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from rawcurrent.conversion import CODES, distinct_codes, staircase_record, worst_code_error  # noqa: E402
from rawcurrent.linearity import MeasurementError  # noqa: E402

RECORD = "staircase.data"


def measure(folder, vdd):
    return staircase_record(folder / RECORD, vdd, CODES)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        ideal, returned, trim = measure(folder, vdd)
        error = worst_code_error(ideal, returned)
        count = distinct_codes(returned)
    except MeasurementError as failure:
        sys.exit(f"staircase: {failure}")

    print("codes: " + ",".join(str(code) for code in returned), file=sys.stderr)
    print(f"max_error_lsb = {error}")
    print(f"distinct_codes = {count}")
    print(f"trim_code = {trim}")


if __name__ == "__main__":
    main()
