#!/usr/bin/env python3
# ============================================================================
# staircase.py: start-up calibration and staircase on the converter
# ============================================================================
# One converter run goes from the supply ramp through the start-up trim search
# into the 64-step staircase at the code centres, then into fine staircases
# that place the transitions near either end of the range. Beside it, the
# replay's block runs predict the trim and the model's block runs give the
# model's codes on the same centres.

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from rawcurrent.calibration import dead_band, sums_over_trims  # noqa: E402
from rawcurrent.conversion import (CODES, FULL_SCALE_UA, LSB_UA, code_centre, distinct_codes,  # noqa: E402
                                   read_record, staircase_record, worst_code_error)
from rawcurrent.converter_run import (PERIOD, TSTART, corner_files, cpu_seconds, environment,  # noqa: E402
                                      link_logic, run_ngspice, setting)
from rawcurrent.linearity import MeasurementError  # noqa: E402
from rawcurrent.model_fit import fit_corner  # noqa: E402
from rawcurrent.model_run import build, convert  # noqa: E402
from rawcurrent.prediction import predict_in_run  # noqa: E402
from rawcurrent.ripple import codes_of_samples, staircase, transitions  # noqa: E402
from rawcurrent.startup import SIGNALS, print_forced, print_sums, trim_search  # noqa: E402

DECK   = ROOT / "benches" / "staircase.sp"
RECORD = "staircase.data"

# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------

# every transition more than 48 uA from zero, 50 to 62 uA on either side
END_CODES = {"top": range(57, 64), "bottom": range(1, 8)}
# Half-LSB steps from 2.75 uA inside the innermost transition to 2.75 uA past
# the outermost, so a transition up to 2.5 uA off still lies inside. Every
# ideal place lies midway between two levels.
FINE_STEP_UA = 0.5
END_LEVELS   = {"top": (47.25, 64.75), "bottom": (-64.75, -47.25)}
# the first level is sampled in period 104, one level a period
FIRST_PERIOD = 104
LEVEL_TIME   = 50e-9
EDGE         = 1e-9
HOLD_OFFSET  = 24e-9
LATENCY_ROOM = 4


def ideal_transition(code):
    """Input in uA at which an ideal quantizer enters code from below."""
    return LSB_UA * np.asarray(code, dtype=float) - FULL_SCALE_UA


def run_levels():
    """Code centres, then the fine staircase of each end, in the order of the run."""
    parts = {"centres": code_centre(np.arange(CODES))}
    parts.update({end: staircase(*END_LEVELS[end], FINE_STEP_UA) for end in END_CODES})
    return parts


def stair_pwl(levels):
    """PWL text of the stair source from td: level k from k periods plus one edge on."""
    points = [(0.0, 0.0)]
    for index, level in enumerate(levels):
        points += [(index * LEVEL_TIME + EDGE, level), ((index + 1) * LEVEL_TIME, level)]
    return "\n+ ".join(" ".join(f"{time * 1e9:.1f}n {level:.6g}" for time, level in points[row:row + 4])
                        for row in range(0, len(points), 4))


def end_transitions(table, vdd, parts):
    """Distance in uA of each transition near either end from its ideal place."""
    offset = len(parts["centres"])
    found = {}
    for end in END_CODES:
        levels = parts[end]
        instants = TSTART + PERIOD * (FIRST_PERIOD + offset + np.arange(levels.size)) + HOLD_OFFSET
        codes, valid = codes_of_samples(table, vdd, instants)
        if not valid.all():
            raise MeasurementError(f"a code of the {end} fine staircase is not valid")
        print(f"{end} fine staircase levels (uA): " + ",".join(f"{level:g}" for level in levels), file=sys.stderr)
        print(f"{end} fine staircase codes: " + ",".join(str(code) for code in codes), file=sys.stderr)
        entered = list(END_CODES[end])
        found[end] = (entered, transitions(levels, codes, entered) - ideal_transition(entered))
        offset += levels.size
    return found


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def converter_run(folder, parts):
    """The converter deck in folder: calibration, then every level."""
    link_logic(folder)
    levels = np.concatenate(list(parts.values()))
    stop = TSTART + PERIOD * (FIRST_PERIOD + levels.size + LATENCY_ROOM)
    deck = folder / "staircase.sp"
    deck.write_text(Template(DECK.read_text()).substitute(corner_files(), levels=stair_pwl(levels),
                                                          stop=f"{stop:.6e}"))
    # The longest run of the sign-off, so it is the one that sets CI's wall time
    return cpu_seconds(run_ngspice(deck, urgent=True))


def block_runs(folder, corner, with_model):
    """Replay of the trim search on block runs, and the model fitted from its own block runs."""
    prediction = predict_in_run(folder, ends=False)
    if not with_model:
        return prediction, None, None
    fit = fit_corner(folder / "model_blocks", setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"))
    binary = build(folder / "model", fit, f"model block runs at {corner}")
    return prediction, convert(binary, "staircase", code_centre(np.arange(CODES))), fit


def print_replay(prediction):
    print_sums(prediction.sums, "replay_")
    print_forced(prediction.trials, prediction.forced, "replay")

    # every trim's sum from the back end's measured transitions, for the band around the search's end
    code, residue = prediction.backend.code, prediction.table.residue
    sums = sums_over_trims(code, residue)
    band = dead_band(sums)
    print("replay sums from the back-end transitions, trim 0 to 31: " + " ".join(str(total) for total in sums),
          file=sys.stderr)
    shift = residue - prediction.table.settled
    print(f"replay hold shift, clocked less settled: {shift.min():.4f} to {shift.max():.4f} uA", file=sys.stderr)
    print(f"replay_dead_band_low = {band.low}")
    print(f"replay_dead_band_high = {band.high}")


def main(argv):
    parser = argparse.ArgumentParser(description="start-up calibration and staircase on the converter")
    parser.add_argument("--converter-only", action="store_true",
                        help="leave out the model fitted at the corner")
    arguments = parser.parse_args(argv)
    with_model = not arguments.converter_only
    try:
        folder, vdd = environment()
        corner = setting("SIGNOFF_CORNER")

        # the converter run and the block runs side by side, one thread each
        parts = run_levels()
        with ThreadPoolExecutor(max_workers=2) as pool:
            converter = pool.submit(converter_run, folder, parts)
            blocks = pool.submit(block_runs, folder, corner, with_model)
            seconds = converter.result()
            prediction, model, fit = blocks.result()

        table = read_record(folder / RECORD, SIGNALS)
        cycles, trim, sums, trials, backend = trim_search(table, vdd)
        ideal, returned, held = staircase_record(folder / RECORD, vdd, CODES)
        if held != trim:
            raise MeasurementError(f"the logic holds trim {held} after the staircase, {trim} after the search")
        error = worst_code_error(ideal, returned)
        count = distinct_codes(returned)
        if with_model:
            if not np.array_equal(model.levels, code_centre(ideal)):
                raise MeasurementError("the model's levels are not the converter's staircase")
            difference = worst_code_error(returned, model.codes)
    except (MeasurementError, ValueError) as failure:
        sys.exit(f"staircase: {failure}")

    print("codes: " + ",".join(str(code) for code in returned), file=sys.stderr)
    print(f"max_error_lsb = {error}")
    print(f"distinct_codes = {count}")

    # the start-up search, against its replay on block runs
    print(f"calibration_cycles = {cycles}")
    print(f"trim_code = {trim}")
    print(f"predicted_trim = {prediction.trim}")
    print(f"trim_error_steps = {abs(trim - prediction.trim)}")
    print_sums(sums, "")
    print_forced(trials, backend, "converter")
    print_replay(prediction)

    simulated = seconds + prediction.cpu_seconds
    if with_model:
        print("model codes: " + ",".join(str(code) for code in model.codes), file=sys.stderr)
        print(f"model_diff_lsb = {difference}")
        print(f"model_max_error_lsb = {worst_code_error(ideal, model.codes)}")
        print(f"model_trim_code = {model.trim}")
        simulated += fit.cpu_seconds
    print(f"simulation_cpu_s = {simulated:.1f}")

    # transitions near the ends, found minus ideal
    try:
        ends = end_transitions(table, vdd, parts)
    except MeasurementError as failure:
        sys.exit(f"staircase: {failure}")
    worst = 0.0
    for end, (codes_entered, distances) in ends.items():
        for code, distance in zip(codes_entered, distances):
            place = ideal_transition(code)
            side = "p" if place > 0 else "m"
            print(f"transition_{side}{abs(place):.0f}_ua = {distance:.3f}")
            worst = max(worst, abs(distance))
    print(f"end_transition_worst_ua = {worst:.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
