#!/usr/bin/env python3
# ============================================================================
# sh_linearity.py: S/H best-fit line figures from the bench record
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from rawcurrent.linearity import (  # noqa: E402
    MeasurementError,
    fit_line,
    period_instants,
    read_table,
    sample,
    worst_magnitude,
)

# ----------------------------------------------------------------------------
# Bench timing
# ----------------------------------------------------------------------------

RECORD       = "sh_linearity.data"
FIRST_PERIOD = 450e-9
PERIOD       = 50e-9
TRACK_READ   = 20e-9
HOLD_FIRST   = 28e-9
HOLD_READ    = 45e-9
HOLD_LAST    = 49.5e-9
LEVELS       = 33
FULL_SCALE   = 64.0
LEVEL_SLACK  = 0.5


def measure(path):
    table = read_table(path, ["time", "input_ua", "output_ua"])
    time = table["time"]

    def at(offset, name):
        return sample(time, table[name], period_instants(FIRST_PERIOD, PERIOD, offset, LEVELS))

    levels = at(TRACK_READ, "input_ua")
    expected = np.linspace(-FULL_SCALE, FULL_SCALE, LEVELS)
    if worst_magnitude(levels - expected) > LEVEL_SLACK:
        raise MeasurementError(f"{path} does not hold the {LEVELS}-level staircase over +/-{FULL_SCALE:g} uA")

    held = at(HOLD_READ, "output_ua")
    fit = fit_line(levels, held)
    hold_change = worst_magnitude(at(HOLD_LAST, "output_ua") - at(HOLD_FIRST, "output_ua"))
    return fit, hold_change


def main(argv):
    if len(argv) > 1:
        folder = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        print("error: give the run folder as an argument or in SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        fit, hold_change = measure(folder / RECORD)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"max_dev_ua = {fit.max_deviation:.4f}")
    print(f"gain = {fit.gain:.5f}")
    print(f"offset_ua = {fit.offset:.4f}")
    print(f"hold_change_ua = {hold_change:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
