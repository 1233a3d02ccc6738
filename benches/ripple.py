#!/usr/bin/env python3
# ============================================================================
# ripple.py: converter codes under a square on the supply
# ============================================================================
# A command bench. Both converter runs load the mid-scale trim through trim_in
# with cal_skip high. A quiet run with a staircase in quarter codes finds the
# code nearest +1 uA and its centre; the rippled run holds the input there with
# a square on both supplies and reads 64 codes.

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from rawcurrent.conversion import CODE_BITS, TRIM_BITS, word  # noqa: E402
from rawcurrent.converter_run import PERIOD, SUPPLY_RAMP, TSTART, environment, pwl_text, simulate  # noqa: E402
from rawcurrent.linearity import MeasurementError  # noqa: E402
from rawcurrent.ripple import (  # noqa: E402
    codes_of_samples,
    nearest_code_span,
    ripple_spread,
    square_points,
    staircase,
    step_points,
)
from rawcurrent.startup import MID_TRIM  # noqa: E402

# ----------------------------------------------------------------------------
# Bench timing
# ----------------------------------------------------------------------------

EDGE            = 1e-9
# stage 1 holds when ph1 falls; the input moves a few ns later
HOLD_OFFSET     = 24e-9
INPUT_OFFSET    = 32e-9

# quiet run: the mid-scale trim loaded, then one conversion a staircase step
# of 1/4 LSB from the period in which the rippled run's square starts, about
# four periods after reset release, once trim_in is loaded. Each edge is placed
# to within half a step, so the centre lies within 1/8 LSB of the code's
# middle; the levels inside the code only tell that it holds.
STAIR_PERIOD    = 8
STAIR_START_UA  = -1.0
STAIR_STOP_UA   = 3.0
STAIR_STEP_UA   = 0.5
TARGET_UA       = 1.0

# rippled run: trim loaded, input at the centre
SQUARE_HZ       = 3.7e6
SQUARE_PERIOD   = 8
RECORD_PERIOD   = 14
CONVERSIONS     = 64

SIGNALS = ["v(clkl)", "v(valid)", *CODE_BITS, "v(done)", *TRIM_BITS, "v(vdd)", "v(vdig)"]

# Near +1 uA stage 1 passes about 2 uA of residue, which the whole trim range
# (about 8 % of gain) moves by 0.04 uA at the input, a fiftieth of a code, so
# both runs load the mid-scale trim and the edge search runs at the same trim.


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def hold_instants(first_period, count):
    return TSTART + PERIOD * (first_period + np.arange(count)) + HOLD_OFFSET


def trim_held(table, vdd):
    return int(word([[table[bit][-1]] for bit in TRIM_BITS], vdd / 2)[0])


def quiet_run(folder, vdd, trim):
    """Trim loaded and the fine staircase with the supply at rest; returns the code span."""
    levels = staircase(STAIR_START_UA, STAIR_STOP_UA, STAIR_STEP_UA)
    changes = TSTART + PERIOD * (STAIR_PERIOD - 1 + np.arange(levels.size)) + INPUT_OFFSET
    stop = TSTART + PERIOD * (STAIR_PERIOD + levels.size + 4)
    table, seconds = simulate(folder, "ripple_quiet", SIGNALS, stop, skip=1, trim=trim,
                              input_points=[(0.0, 0.0)] + step_points(0.0, changes, levels, EDGE))
    print(f"quiet run: {seconds:.1f} s of analysis (rusage)", file=sys.stderr)

    loaded = trim_held(table, vdd)
    if loaded != trim:
        raise MeasurementError(f"the logic holds trim {loaded}, not the {trim} it was given")
    codes, valid = codes_of_samples(table, vdd, hold_instants(STAIR_PERIOD, levels.size))
    if not valid.all():
        raise MeasurementError("a staircase code is not valid")
    print("staircase levels (uA): " + ",".join(f"{level:g}" for level in levels), file=sys.stderr)
    print("staircase codes: " + ",".join(str(code) for code in codes), file=sys.stderr)
    return nearest_code_span(levels, codes, TARGET_UA)


def rippled_run(folder, vdd, span, trim, ripple):
    """Trim loaded, input at the code centre, square on vdd and vdig; returns the codes."""
    stop = TSTART + PERIOD * (RECORD_PERIOD + CONVERSIONS + 4)
    square_start = TSTART + PERIOD * SQUARE_PERIOD + INPUT_OFFSET
    supply = pwl_text([(0.0, 0.0), (SUPPLY_RAMP, vdd)] + square_points(vdd, ripple, SQUARE_HZ, square_start, stop, EDGE))
    table, seconds = simulate(folder, "ripple_square", SIGNALS, stop, skip=1, trim=trim,
                              input_points=[(0.0, 0.0), (SUPPLY_RAMP, span.centre_ua)],
                              supply=f"alter @vvdd[pwl] = [ {supply} ]\nalter @vvdig[pwl] = [ {supply} ]")
    print(f"rippled run: {seconds:.1f} s of analysis (rusage)", file=sys.stderr)

    loaded = trim_held(table, vdd)
    if loaded != trim:
        raise MeasurementError(f"the logic holds trim {loaded}, not the {trim} it was given")
    codes, valid = codes_of_samples(table, vdd, hold_instants(RECORD_PERIOD, CONVERSIONS))
    if not valid.all():
        raise MeasurementError("a rippled code is not valid")
    return codes


def main():
    parser = argparse.ArgumentParser(description="converter codes under a square on the supply")
    parser.add_argument("ripple_mv", type=float, help="peak-to-peak size of the supply square in mV")
    ripple = parser.parse_args().ripple_mv * 1e-3

    try:
        folder, vdd = environment()
        trim = MID_TRIM
        span = quiet_run(folder, vdd, trim)
        print(f"edges of code {span.code} (uA): {span.lower_ua:g}, {span.upper_ua:g}", file=sys.stderr)
        codes = rippled_run(folder, vdd, span, trim, ripple)
        max_dev, std = ripple_spread(codes, span.code)
    except MeasurementError as error:
        sys.exit(f"ripple: {error}")

    print("rippled codes: " + ",".join(str(code) for code in codes), file=sys.stderr)
    print(f"max_dev_lsb = {max_dev:g}")
    print(f"std_lsb = {std:.4f}")
    print(f"quiet_code = {span.code}")
    print(f"centre_ua = {span.centre_ua:.4f}")
    print(f"trim_code = {trim}")


if __name__ == "__main__":
    main()
