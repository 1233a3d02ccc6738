# ============================================================================
# startup.py: start-up trim search read from a converter record
# ============================================================================

import sys

from rawcurrent.calibration import SUM_TARGET
from rawcurrent.conversion import (CODE_BITS, READ_DELAY, TRIM_BITS, check_search_controls, difference_sums,
                                   edges_between, first_rise, first_search_period, forced_backend_codes,
                                   logic_edges, search_trials, stage1_digits, steady_word, word_at)
from rawcurrent.converter_run import PERIOD, TSTART, simulate
from rawcurrent.linearity import MeasurementError

CAL_K_BITS = ["v(k2)", "v(k1)", "v(k0)"]
STAGE_BITS = ["v(s1a)", "v(s1b)"]
CONTROLS   = ["v(rst_n)", "v(done)", "v(force_en)", "v(force_hi)", *CAL_K_BITS]
SIGNALS    = ["v(clkl)", "v(valid)", *CODE_BITS, *STAGE_BITS, *TRIM_BITS, *CONTROLS]
# cal_done is due 101 periods after the clock starts
SEARCH_END = TSTART + 104 * PERIOD
# the search starts from trim_in, held at mid-scale
MID_TRIM   = 16
# the logic takes the comparators on the clock edge, so they must hold still around it
CAPTURE_GUARD = 2e-9


def calibration_run(folder, input_ua=0.0):
    """Record and analysis time of the converter from reset until calibration is done, input held."""
    return simulate(folder, "calibration", SIGNALS, SEARCH_END, skip=0, trim=MID_TRIM,
                    input_points=((0.0, input_ua),))


def trim_search(table, vdd):
    """Cycles from reset release to cal_done, final trim, sums, trials and forced back-end codes of a record."""
    time = table["time"]
    edges = logic_edges(table, vdd)

    # cycles from reset release to cal_done
    release = first_rise(time, table["v(rst_n)"], vdd / 2, what="rst_n")
    done = first_rise(time, table["v(done)"], vdd / 2, after=release, what="cal_done")
    cycles = edges_between(edges, release, done)
    trim = int(word_at(table, TRIM_BITS, [done + PERIOD], vdd)[0])

    # sums read back from the codes of the forced conversions
    reads = edges + READ_DELAY
    codes = word_at(table, CODE_BITS, reads, vdd)
    digits = stage1_digits(steady_word(table, STAGE_BITS, edges, CAPTURE_GUARD, vdd))
    first = first_search_period(edges, release)
    backend = forced_backend_codes(codes, digits, first)
    sums = difference_sums(backend)

    # the sums must replay the search that the trim nodes show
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
