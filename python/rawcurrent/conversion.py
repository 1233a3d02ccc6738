# ============================================================================
# conversion.py: output codes and spectra of converter records
# ============================================================================

import numpy as np

from rawcurrent.calibration import BACKEND_CODES, CAL_STEPS, FORCED_DIGITS, SUM_TARGET, TRIM_CODES
from rawcurrent.calibration import TRIM_BITS as TRIM_WIDTH
from rawcurrent.linearity import MeasurementError, read_table, sample

CODE_BITS = ["v(code5)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"]
TRIM_BITS = ["v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)"]


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

def rising_edges(time, clock, threshold):
    """Instants where the clock crosses the threshold upwards."""
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    above = clock > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if index.size == 0:
        raise MeasurementError("the clock never rises")
    fraction = (threshold - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def word(bits, threshold):
    """Unsigned integers from bit levels, most significant column first."""
    levels = np.asarray(bits, dtype=float)
    if np.any((levels > 0.25 * 2 * threshold) & (levels < 0.75 * 2 * threshold)):
        raise MeasurementError("a logic level lies between the rails")
    weights = 2 ** np.arange(levels.shape[0] - 1, -1, -1)
    return (levels > threshold).astype(int).T @ weights


def codes_after_edges(table, vdd, delay):
    """Code and valid flag read a fixed delay after every rising edge of the logic clock."""
    edges = rising_edges(table["time"], table["v(clkl)"], vdd / 2)
    edges = edges[edges + delay < table["time"][-1]]
    bits = [sample(table["time"], table[name], edges + delay) for name in CODE_BITS]
    valid = sample(table["time"], table["v(valid)"], edges + delay) > vdd / 2
    return word(bits, vdd / 2), valid


def last_valid(codes, valid, count):
    """The last count codes, all of which must be valid."""
    codes = np.asarray(codes)
    if codes.size < count or not np.all(valid[-count:]):
        raise MeasurementError(f"fewer than {count} valid codes at the end of the record")
    return codes[-count:]


def read_record(path, columns=()):
    names = ["time", "v(clkl)", "v(valid)", *CODE_BITS, *columns]
    return read_table(path, list(dict.fromkeys(names)))


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def sndr_db(codes, cycles):
    """SNDR of a coherent record holding exactly the given number of sine cycles."""
    codes = np.asarray(codes, dtype=float)
    count = codes.size
    if count < 8 or not 0 < cycles < count / 2:
        raise MeasurementError("the record must hold more than 8 codes and under count/2 cycles")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if signal <= 0:
        raise MeasurementError("no power at the signal bin")
    if rest <= 0:
        return np.inf
    return float(10 * np.log10(signal / rest))


def sine_amplitude(codes, cycles):
    """Amplitude in codes of the sine at the given bin of a coherent record."""
    codes = np.asarray(codes, dtype=float)
    if codes.size < 8 or not 0 < cycles < codes.size / 2:
        raise MeasurementError("the record must hold more than 8 codes and under count/2 cycles")
    return float(2 * np.abs(np.fft.rfft(codes)[cycles]) / codes.size)


# ----------------------------------------------------------------------------
# Converter timing
# ----------------------------------------------------------------------------

CODES         = 64
LSB_UA        = 2.0
FULL_SCALE_UA = 64.0

# Edges of the logic clock from a conversion's sample to its code, and to the
# capture of its stage-1 comparators by the logic
LATENCY       = 3
STAGE1_LAG    = 1

# Stage 1 holds when ph1 falls, about 25 ns after the logic clock edge, and the
# code register is read halfway through the period
SAMPLE_DELAY  = 25e-9
READ_DELAY    = 25e-9


def logic_edges(table, vdd, margin=READ_DELAY):
    """Rising edges of the logic clock that leave margin before the record ends."""
    edges = rising_edges(table["time"], table["v(clkl)"], vdd / 2)
    edges = edges[edges + margin < table["time"][-1]]
    if edges.size == 0:
        raise MeasurementError("the record ends before the first logic clock edge is read")
    return edges


def word_at(table, names, instants, vdd):
    """Unsigned integers from logic nodes, most significant first, at the given instants."""
    bits = [sample(table["time"], table[name], instants) for name in names]
    return word(bits, vdd / 2)


def steady_word(table, names, instants, guard, vdd):
    """word_at for nodes that must hold their levels from guard before to guard after each instant."""
    instants = np.asarray(instants, dtype=float)
    value = word_at(table, names, instants, vdd)
    for offset in (-guard, guard):
        if np.any(word_at(table, names, instants + offset, vdd) != value):
            raise MeasurementError(f"{', '.join(names)} change within {guard:.3g} s of a logic clock edge")
    return value


def first_rise(time, signal, threshold, after=None, what="the signal"):
    """First upward crossing of the threshold, later than after if given."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    crossings = time[index] + fraction * (time[index + 1] - time[index])
    if after is not None:
        crossings = crossings[crossings > after]
    if crossings.size == 0:
        raise MeasurementError(f"{what} never rises")
    return float(crossings[0])


# ----------------------------------------------------------------------------
# Staircase
# ----------------------------------------------------------------------------

LEVEL_TOLERANCE_UA = 0.01


def ideal_code(current_ua):
    """Code of an ideal 6-bit quantizer for a differential input in uA."""
    current = np.asarray(current_ua, dtype=float)
    return np.clip(np.floor((current + FULL_SCALE_UA) / LSB_UA), 0, CODES - 1).astype(int)


def code_centre(code):
    """Differential input in uA at the centre of a code (code 32 at +1 uA)."""
    return LSB_UA * np.asarray(code, dtype=float) - FULL_SCALE_UA + LSB_UA / 2


def held_levels(time, stimulus, instants, settle):
    """Stimulus at each instant, which must not move by more than the tolerance within settle of it."""
    time = np.asarray(time, dtype=float)
    stimulus = np.asarray(stimulus, dtype=float)
    instants = np.asarray(instants, dtype=float)
    levels = sample(time, stimulus, instants)
    starts = sample(time, stimulus, instants - settle)
    stops = sample(time, stimulus, instants + settle)
    for level, start, stop, instant in zip(levels, starts, stops, instants):
        inside = stimulus[(time > instant - settle) & (time < instant + settle)]
        spread = np.concatenate([inside, [start, stop]]) - level
        if np.max(np.abs(spread)) > LEVEL_TOLERANCE_UA:
            raise MeasurementError(f"the input moves within {settle:.3g} s of the sampling instant {instant:.4g} s")
    return levels


def staircase_pairs(levels_ua, codes, valid, count, latency=LATENCY):
    """Ideal and returned codes of count levels from the first sample that leaves rest.

    levels_ua[k] is the input sampled after logic clock edge k, and codes[k]
    and valid[k] are read after the same edge.
    """
    levels = np.asarray(levels_ua, dtype=float)
    codes = np.asarray(codes)
    valid = np.asarray(valid, dtype=bool)
    if not levels.size == codes.size == valid.size:
        raise MeasurementError("levels, codes and valid flags must have one entry per clock edge")

    if levels.size == 0:
        raise MeasurementError("no levels sampled")
    moved = np.nonzero(np.abs(levels - levels[0]) > LEVEL_TOLERANCE_UA)[0]
    if moved.size == 0:
        raise MeasurementError("the input never leaves rest")
    first = int(moved[0])
    if first + count - 1 + latency >= codes.size:
        raise MeasurementError(
            f"the record holds {codes.size - first - latency} of the {count} codes of the staircase")

    steps = levels[first:first + count]
    ideal = ideal_code(steps)
    if np.any(np.abs(steps - code_centre(ideal)) > LEVEL_TOLERANCE_UA):
        raise MeasurementError("a staircase level lies off its code centre")

    returned = codes[first + latency:first + latency + count]
    flags = valid[first + latency:first + latency + count]
    if not flags.all():
        raise MeasurementError(f"the code of level {int(np.argmin(flags))} of the staircase is not valid")
    return ideal, returned


def worst_code_error(ideal, returned):
    """Largest |returned - ideal| in LSB."""
    ideal = np.asarray(ideal, dtype=int)
    returned = np.asarray(returned, dtype=int)
    if ideal.shape != returned.shape or ideal.size == 0:
        raise MeasurementError("ideal and returned codes must be equal, non-empty records")
    return int(np.max(np.abs(returned - ideal)))


def distinct_codes(returned):
    returned = np.asarray(returned, dtype=int)
    if returned.size == 0:
        raise MeasurementError("no codes returned")
    return int(np.unique(returned).size)


# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------

# The logic leaves reset on the second edge after rst_n rises, and the
# conversion started on that edge is the first one summed
RESET_SYNC_EDGES   = 2
SEARCH_CONVERSIONS = CAL_STEPS * FORCED_DIGITS
SEARCH_BIT_CYCLES  = SEARCH_CONVERSIONS + LATENCY
STAGE1_WEIGHT      = BACKEND_CODES // 2


def edges_between(edges, start, stop):
    """Number of edges later than start and earlier than stop."""
    edges = np.asarray(edges, dtype=float)
    return int(np.count_nonzero((edges > start) & (edges < stop)))


def stage1_digits(comparators):
    """Stage-1 digit plus one from the two-bit comparator word (a, b), as the logic forms it."""
    comparators = np.asarray(comparators, dtype=int)
    above_high = (comparators >> 1) & 1
    above_low = comparators & 1
    return np.where(above_high == 1, 2, np.where(above_low == 1, 1, 0))


def first_search_period(edges, release):
    """Index of the edge whose conversion is the first one summed by the trim search."""
    edges = np.asarray(edges, dtype=float)
    return int(np.searchsorted(edges, release, side="right")) + RESET_SYNC_EDGES - 1


def search_periods(first):
    """Edge index of every forced conversion of the search, [bit, conversion], most significant bit first."""
    return (first + SEARCH_BIT_CYCLES * np.arange(TRIM_WIDTH)[:, None]
            + np.arange(SEARCH_CONVERSIONS)[None, :])


def forced_backend_codes(codes, digits, first):
    """Back-end code of every forced conversion, [bit, conversion].

    codes[k] is the code register read after edge k and digits[k] the stage-1
    digit plus one captured on edge k.
    """
    codes = np.asarray(codes, dtype=int)
    digits = np.asarray(digits, dtype=int)
    periods = search_periods(first)
    if first < 0 or periods.max() + LATENCY >= codes.size or periods.max() + STAGE1_LAG >= digits.size:
        raise MeasurementError("the record ends before the last forced conversion of the search is read")

    backend = codes[periods + LATENCY] - STAGE1_WEIGHT * digits[periods + STAGE1_LAG]
    if np.any((backend < 0) | (backend >= BACKEND_CODES)):
        raise MeasurementError("a code and its stage-1 digit give no back-end code")
    return backend


def difference_sums(backend):
    """Sum of each bit's back-end codes at d1 = 0 minus those at d1 = +1.

    The forced digit alternates within a bit, d1 = 0 first.
    """
    backend = np.asarray(backend, dtype=int)
    if backend.shape != (TRIM_WIDTH, SEARCH_CONVERSIONS):
        raise MeasurementError(f"expected {TRIM_WIDTH} x {SEARCH_CONVERSIONS} back-end codes")
    signs = 1 - 2 * (np.arange(SEARCH_CONVERSIONS) % 2)
    return backend @ signs


def search_trials(sums):
    """Trim trial of each bit and the final trim that the given sums lead to.

    A sum above the target clears the bit on trial, a tie keeps it.
    """
    sums = [int(total) for total in sums]
    if len(sums) != TRIM_WIDTH:
        raise MeasurementError(f"expected {TRIM_WIDTH} sums, got {len(sums)}")
    trial = TRIM_CODES // 2
    trials = []
    for position, total in enumerate(sums):
        mask = 1 << (TRIM_WIDTH - 1 - position)
        trials.append(trial)
        trim = trial & ~mask if total > SUM_TARGET else trial
        trial = trim | (mask >> 1)
    return trials, trim


def check_search_controls(first, force_en, force_hi, cal_k, trims, trials):
    """Raise unless every forced conversion ran with the settings of the search schedule.

    Each array holds the node word read during the conversion started on each edge.
    """
    periods = search_periods(first)
    conversion = np.arange(SEARCH_CONVERSIONS)[None, :]
    expected = {
        "force_en": np.ones_like(periods),
        "force_hi": np.broadcast_to(conversion % 2, periods.shape),
        "cal_k":    np.broadcast_to(conversion // 2, periods.shape),
        "trim":     np.broadcast_to(np.asarray(trials)[:, None], periods.shape),
    }
    observed = {"force_en": force_en, "force_hi": force_hi, "cal_k": cal_k, "trim": trims}
    for name, values in observed.items():
        values = np.asarray(values, dtype=int)
        if periods.max() >= values.size:
            raise MeasurementError(f"the record of {name} ends before the search does")
        wrong = np.argwhere(values[periods] != expected[name])
        if wrong.size:
            bit, index = wrong[0]
            raise MeasurementError(
                f"{name} is {values[periods[bit, index]]} at conversion {index} of search bit "
                f"{TRIM_WIDTH - 1 - bit}, the schedule gives {expected[name][bit, index]}")


def staircase_record(path, vdd, steps, settle=10e-9):
    """Ideal and returned codes of a staircase record, and the trim held at its end."""
    table = read_record(path, TRIM_BITS + ["v(stair)"])
    edges = logic_edges(table, vdd, max(READ_DELAY, SAMPLE_DELAY + settle))

    codes = word_at(table, CODE_BITS, edges + READ_DELAY, vdd)
    valid = word_at(table, ["v(valid)"], edges + READ_DELAY, vdd) == 1
    levels = held_levels(table["time"], table["v(stair)"], edges + SAMPLE_DELAY, settle)
    ideal, returned = staircase_pairs(levels, codes, valid, steps)

    trim = word_at(table, TRIM_BITS, [table["time"][-1]], vdd)[0]
    return ideal, returned, trim
