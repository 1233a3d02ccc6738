# ============================================================================
# conversion.py: output codes and spectra of converter records
# ============================================================================

import numpy as np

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
