#!/usr/bin/env python3
# ============================================================================
# calibration.py: cycle count, sums and trim of the start-up trim search
# ============================================================================
# A command bench: the converter runs with the logic and the input at rest
# until calibration is done (rawcurrent.startup, the run that the staircase and
# sine benches load their trim from), and the trim that the logic settles to is
# judged against the trim predicted from block simulations of stage 1 and the
# back end at the same corner and seed (rawcurrent.prediction). The sums of
# both searches are printed, each with its distance from the target, and the
# forced back-end codes of each bit go to the log. Given a folder, the script
# reads the record already in it.

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from rawcurrent.calibration import SUM_TARGET, dead_band, forced_codes, sums_over_trims  # noqa: E402
from rawcurrent.conversion import (CODE_BITS, READ_DELAY, TRIM_BITS, check_search_controls,  # noqa: E402
                                   difference_sums, edges_between, first_rise, first_search_period,
                                   forced_backend_codes, logic_edges, read_record, search_trials,
                                   stage1_digits, steady_word, word_at)
from rawcurrent.converter_run import environment  # noqa: E402
from rawcurrent.linearity import MeasurementError  # noqa: E402
from rawcurrent.prediction import predict_in_run  # noqa: E402
from rawcurrent.startup import CAL_K_BITS, RECORD, STAGE_BITS, calibration_run  # noqa: E402

# the logic takes the comparators on the clock edge, so they must hold still around it
CAPTURE_GUARD = 2e-9


def measure(folder, vdd):
    columns = ["v(rst_n)", "v(done)", "v(force_en)", "v(force_hi)", *CAL_K_BITS, *STAGE_BITS, *TRIM_BITS]
    table = read_record(folder / RECORD, columns)
    time = table["time"]
    edges = logic_edges(table, vdd)

    # Cycles from reset release to cal_done
    release = first_rise(time, table["v(rst_n)"], vdd / 2, what="rst_n")
    done = first_rise(time, table["v(done)"], vdd / 2, after=release, what="cal_done")
    cycles = edges_between(edges, release, done)
    trim = word_at(table, TRIM_BITS, [time[-1]], vdd)[0]

    # Sums read back from the codes of the forced conversions
    reads = edges + READ_DELAY
    codes = word_at(table, CODE_BITS, reads, vdd)
    digits = stage1_digits(steady_word(table, STAGE_BITS, edges, CAPTURE_GUARD, vdd))
    first = first_search_period(edges, release)
    backend = forced_backend_codes(codes, digits, first)
    sums = difference_sums(backend)

    # The sums must replay the search that the trim nodes show
    trials, final = search_trials(sums)
    check_search_controls(first,
                          word_at(table, ["v(force_en)"], reads, vdd),
                          word_at(table, ["v(force_hi)"], reads, vdd),
                          word_at(table, CAL_K_BITS, reads, vdd),
                          word_at(table, TRIM_BITS, reads, vdd),
                          trials)
    if final != trim:
        raise MeasurementError(f"the sums read back lead to trim {final}, the logic settled at {trim}")
    return cycles, trim, sums, trials, backend


def print_forced(trials, backend, source):
    """Each bit's eight d1 = 0 and eight d1 = +1 back-end codes, k = 0 to 7, on the log."""
    for position, (trial, codes) in enumerate(zip(trials, backend)):
        bit = len(trials) - 1 - position
        codes = list(codes)
        for digit, name in enumerate(("0", "+1")):
            listed = " ".join(f"{code:2d}" for code in codes[digit::2])
            print(f"{source} bit {bit}, trim {trial:2d}, d1 = {name:>2}: {listed}", file=sys.stderr)


def print_sums(sums, prefix):
    for position, total in enumerate(sums):
        bit = len(sums) - 1 - position
        print(f"{prefix}sum{bit} = {total}")
        print(f"{prefix}sum{bit}_distance = {abs(total - SUM_TARGET)}")


def main():
    parser = argparse.ArgumentParser(description="start-up calibration of the converter")
    parser.add_argument("folder", nargs="?", type=Path, help="read the record already in this folder")
    parser.add_argument("--input-ua", type=float, default=0.0,
                        help="differential input held during calibration; the replay is then not run")
    arguments = parser.parse_args()

    try:
        if arguments.folder:
            folder, vdd = arguments.folder, float(os.environ.get("SIGNOFF_VDD", "1.8"))
        else:
            folder, vdd = environment()
            _, seconds = calibration_run(folder, arguments.input_ua)
            print(f"converter run: {seconds:.1f} s of analysis (rusage)", file=sys.stderr)
        cycles, trim, sums, trials, backend = measure(folder, vdd)
    except MeasurementError as failure:
        sys.exit(f"calibration: {failure}")

    print(f"cycles = {cycles}")
    print(f"trim_code = {trim}")
    print_sums(sums, "")
    print_forced(trials, backend, "converter")
    sys.stdout.flush()

    # The block runs of the replay hold the input at zero, so an offset run is
    # compared by hand against the zero-input trim of the same corner.
    if arguments.input_ua != 0.0:
        print(f"input_ua = {arguments.input_ua:g}")
        print("replay not run: it holds the input at zero", file=sys.stderr)
        return

    try:
        prediction = predict_in_run(folder, ends=False)
        code, residue = prediction.backend.code, prediction.table.residue
        replayed = [forced_codes(code, residue, trial).reshape(-1) for trial in prediction.trials]
        sums = sums_over_trims(code, residue)
    except (MeasurementError, ValueError) as failure:
        sys.exit(f"calibration: {failure}")
    print_sums(prediction.sums, "replay_")
    print_forced(prediction.trials, replayed, "replay")

    # trims over which the replayed sum stays on the target
    band = dead_band(sums)
    print("replay sums, trim 0 to 31: " + " ".join(str(total) for total in sums), file=sys.stderr)
    print(f"replay_dead_band_low = {band.low}")
    print(f"replay_dead_band_high = {band.high}")
    print(f"replay_dead_band_trims = {band.count}")
    print(f"predicted_trim = {prediction.trim}")
    print(f"trim_error_steps = {abs(trim - prediction.trim)}")


if __name__ == "__main__":
    main()
