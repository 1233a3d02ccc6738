#!/usr/bin/env python3
# ============================================================================
# calibration.py: start-up trim search with an input held
# ============================================================================
# The staircase bench judges the search at rest against the replay; this bench
# holds a differential input during the search, for the offset sweeps. Given a
# folder, the script reads the record already in it.

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from rawcurrent.conversion import read_record  # noqa: E402
from rawcurrent.converter_run import environment  # noqa: E402
from rawcurrent.linearity import MeasurementError  # noqa: E402
from rawcurrent.startup import SIGNALS, calibration_run, print_forced, print_sums, trim_search  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="start-up trim search with an input held")
    parser.add_argument("folder", nargs="?", type=Path, help="read the record already in this folder")
    parser.add_argument("--input-ua", type=float, default=0.0, help="differential input held during the search")
    arguments = parser.parse_args()

    try:
        if arguments.folder:
            folder, vdd = arguments.folder, float(os.environ.get("SIGNOFF_VDD", "1.8"))
        else:
            folder, vdd = environment()
            _, seconds = calibration_run(folder, arguments.input_ua)
            print(f"converter run: {seconds:.1f} s of analysis (rusage)", file=sys.stderr)
        table = read_record(folder / "calibration.data", SIGNALS)
        cycles, trim, sums, trials, backend = trim_search(table, vdd)
    except MeasurementError as failure:
        sys.exit(f"calibration: {failure}")

    print(f"input_ua = {arguments.input_ua:g}")
    print(f"cycles = {cycles}")
    print(f"trim_code = {trim}")
    print_sums(sums, "")
    print_forced(trials, backend, "converter")


if __name__ == "__main__":
    main()
