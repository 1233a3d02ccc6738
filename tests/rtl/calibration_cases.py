#!/usr/bin/env python3
# ============================================================================
# calibration_cases.py: predicted trims for the logic testbench
# ============================================================================

import sys
from pathlib import Path

import numpy as np

from rawcurrent.calibration import CAL_STEPS, TRIM_CODES, predict_trim

# ----------------------------------------------------------------------------
# Converter stand-in
# ----------------------------------------------------------------------------

# Every expression below is evaluated in the same order as in the testbench's
# own stand-in, so both sides round identically and the trims can be compared
# bit for bit.

THRESHOLD   = 16.0
DAC_UNIT    = 32.0
FLASH_STEP  = 32.0
TRIM_STEP   = 0.0025
CAL_STEP    = 0.25


def stage(x, gain_error, offset_high, offset_low):
    if x > THRESHOLD + offset_high:
        digit = 1
    elif x > -THRESHOLD + offset_low:
        digit = 0
    else:
        digit = -1
    return digit, 2.0 * (1.0 + gain_error) * (x - DAC_UNIT * digit)


def backend_code(case, x2):
    digit2, x3 = stage(x2, case["gain2"], case["offset2a"], case["offset2b"])
    digit3, x4 = stage(x3, case["gain3"], case["offset3a"], case["offset3b"])
    digit4, x5 = stage(x4, case["gain4"], case["offset4a"], case["offset4b"])
    flash = (int(x5 > -FLASH_STEP + case["offset_f1"])
             + int(x5 > case["offset_f2"])
             + int(x5 > FLASH_STEP + case["offset_f3"]))
    return 16 + 8 * digit2 + 4 * digit3 + 2 * digit4 + flash - 2


def stage1_residue(case):
    table = np.empty((CAL_STEPS, 2, TRIM_CODES))
    for k in range(CAL_STEPS):
        x1 = case["rest"] + (case["cal_base"] + CAL_STEP * k)
        for trim in range(TRIM_CODES):
            gain = 2.0 * (1.0 + (trim - 16) * TRIM_STEP + case["gain1"])
            table[k, 0, trim] = gain * (x1 - DAC_UNIT * 0)
            table[k, 1, trim] = gain * (x1 - DAC_UNIT * 1)
    return table


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

COLUMNS = ("cal_base", "rest", "gain1", "gain2", "gain3", "gain4",
           "offset2a", "offset2b", "offset3a", "offset3b", "offset4a", "offset4b",
           "offset_f1", "offset_f2", "offset_f3")

IDEAL_BACKEND = dict(gain2=0.0, gain3=0.0, gain4=0.0,
                     offset2a=0.0, offset2b=0.0, offset3a=0.0, offset3b=0.0,
                     offset4a=0.0, offset4b=0.0,
                     offset_f1=0.0, offset_f2=0.0, offset_f3=0.0)

ROUGH_BACKEND = dict(gain2=0.004, gain3=-0.006, gain4=0.008,
                     offset2a=9.0, offset2b=-7.5, offset3a=-11.0, offset3b=6.0,
                     offset4a=4.0, offset4b=-12.0,
                     offset_f1=1.5, offset_f2=-2.0, offset_f3=0.75)


def cases():
    rows = []
    for gain1 in (-0.03, -0.02, -0.01, -0.005, 0.0, 0.005, 0.01, 0.02, 0.03):
        rows.append(dict(cal_base=28.125, rest=0.0, gain1=gain1, **IDEAL_BACKEND))
    for gain1 in (-0.03, -0.0125, 0.0075, 0.03):
        rows.append(dict(cal_base=16.125, rest=0.0, gain1=gain1, **IDEAL_BACKEND))
    for gain1 in (-0.025, 0.0, 0.015):
        rows.append(dict(cal_base=28.125, rest=0.5, gain1=gain1, **ROUGH_BACKEND))
    rows.append(dict(cal_base=16.125, rest=-0.25, gain1=0.02, **ROUGH_BACKEND))
    return rows


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: calibration_cases.py OUTPUT")

    lines = ["# " + " ".join(COLUMNS) + " trim sum4 sum3 sum2 sum1 sum0"]
    for case in cases():
        prediction = predict_trim(lambda x2, case=case: backend_code(case, x2), stage1_residue(case))
        values = [repr(float(case[name])) for name in COLUMNS]
        values += [str(prediction.trim)] + [str(total) for total in prediction.sums]
        lines.append(" ".join(values))

    Path(argv[1]).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv)
