#!/usr/bin/env python3
# ============================================================================
# staircase.py: converter and model codes on a 64-step staircase
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from rawcurrent.conversion import CODES, code_centre, distinct_codes, staircase_record, worst_code_error  # noqa: E402
from rawcurrent.converter_run import environment, setting  # noqa: E402
from rawcurrent.linearity import MeasurementError  # noqa: E402
from rawcurrent.model_fit import fit_corner  # noqa: E402
from rawcurrent.model_run import build, convert  # noqa: E402
from rawcurrent.startup import run_trimmed  # noqa: E402

DECK   = ROOT / "benches" / "staircase.sp"
RECORD = "staircase.data"


def model_codes(folder, corner):
    """Codes of the model fitted at this corner on the same 64 levels, after its own calibration."""
    fit = fit_corner(folder / "model_blocks", setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"))
    binary = build(folder / "model", fit, f"model block runs at {corner}")
    return convert(binary, "staircase", code_centre(np.arange(CODES))), fit


def main(argv):
    parser = argparse.ArgumentParser(description="converter and model codes on a 64-step staircase")
    parser.add_argument("--converter-only", action="store_true",
                        help="run the converter alone, without the model fitted at the corner")
    arguments = parser.parse_args(argv)
    try:
        folder, vdd = environment()
        corner = setting("SIGNOFF_CORNER")
        calibrated, seconds = run_trimmed(folder, vdd, DECK)
        if not arguments.converter_only:
            model, fit = model_codes(folder, corner)
        ideal, returned, trim = staircase_record(folder / RECORD, vdd, CODES)
        if trim != calibrated:
            raise MeasurementError(f"the logic holds trim {trim}, not the calibrated {calibrated} it was given")
        error = worst_code_error(ideal, returned)
        count = distinct_codes(returned)
        if not arguments.converter_only:
            if not np.array_equal(model.levels, code_centre(ideal)):
                raise MeasurementError("the model's levels are not the converter's staircase")
            difference = worst_code_error(returned, model.codes)
    except MeasurementError as failure:
        sys.exit(f"staircase: {failure}")

    print("codes: " + ",".join(str(code) for code in returned), file=sys.stderr)
    print(f"max_error_lsb = {error}")
    print(f"distinct_codes = {count}")
    print(f"trim_code = {trim}")
    if arguments.converter_only:
        print(f"simulation_cpu_s = {seconds:.1f}")
        return
    print("model codes: " + ",".join(str(code) for code in model.codes), file=sys.stderr)
    print(f"model_diff_lsb = {difference}")
    print(f"model_max_error_lsb = {worst_code_error(ideal, model.codes)}")
    print(f"model_trim_code = {model.trim}")
    print(f"simulation_cpu_s = {seconds + fit.cpu_seconds:.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
