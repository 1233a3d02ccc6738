#!/usr/bin/env python3
# ============================================================================
# staircase.py: code errors of the 64-step staircase record
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from rawcurrent.conversion import (CODE_BITS, CODES, READ_DELAY, SAMPLE_DELAY, TRIM_BITS,  # noqa: E402
                                   distinct_codes, held_levels, logic_edges, read_record, staircase_pairs,
                                   word_at, worst_code_error)
from rawcurrent.linearity import MeasurementError  # noqa: E402

RECORD = "staircase.data"
SETTLE = 10e-9


def measure(folder, vdd):
    table = read_record(folder / RECORD, TRIM_BITS + ["v(stair)"])
    edges = logic_edges(table, vdd, max(READ_DELAY, SAMPLE_DELAY + SETTLE))

    codes = word_at(table, CODE_BITS, edges + READ_DELAY, vdd)
    valid = word_at(table, ["v(valid)"], edges + READ_DELAY, vdd) == 1
    levels = held_levels(table["time"], table["v(stair)"], edges + SAMPLE_DELAY, SETTLE)
    ideal, returned = staircase_pairs(levels, codes, valid, CODES)

    trim = word_at(table, TRIM_BITS, [table["time"][-1]], vdd)[0]
    return ideal, returned, trim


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
