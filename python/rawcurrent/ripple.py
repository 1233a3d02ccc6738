# ============================================================================
# ripple.py: edge search and code spread under supply ripple
# ============================================================================

from dataclasses import dataclass

import numpy as np

from rawcurrent.conversion import CODE_BITS, rising_edges, word
from rawcurrent.linearity import MeasurementError, sample, worst_magnitude

# A sample's code reaches the code register on the third rising edge of the
# logic clock after the stage-1 hold instant.
LATENCY_EDGES = 3
READ_DELAY    = 25e-9


@dataclass(frozen=True)
class CodeSpan:
    code: int
    lower_ua: float
    upper_ua: float

    @property
    def centre_ua(self):
        return 0.5 * (self.lower_ua + self.upper_ua)


# ----------------------------------------------------------------------------
# Source waveforms
# ----------------------------------------------------------------------------

def staircase(start_ua, stop_ua, step_ua):
    """Levels from start to stop inclusive in equal steps."""
    if step_ua <= 0 or stop_ua <= start_ua:
        raise MeasurementError("a staircase needs a positive step and stop above start")
    count = int(round((stop_ua - start_ua) / step_ua)) + 1
    levels = start_ua + step_ua * np.arange(count)
    if abs(levels[-1] - stop_ua) > 1e-9 * step_ua:
        raise MeasurementError("the staircase span is not a whole number of steps")
    return levels


def step_points(previous, times, levels, edge):
    """PWL corners of a signal that leaves previous and moves to levels[k] over edge from times[k]."""
    times = np.asarray(times, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if times.shape != levels.shape or times.ndim != 1 or times.size == 0:
        raise MeasurementError("step times and levels must be equal non-empty lists")
    if times[0] <= 0 or edge <= 0 or np.any(np.diff(times) <= edge):
        raise MeasurementError("steps must start after zero and lie more than one edge apart")

    points = []
    for time, level in zip(times, levels):
        points += [(time, previous), (time + edge, level)]
        previous = level
    return points


def square_points(level, peak_to_peak, frequency, start, stop, edge):
    """PWL corners of a square about level from start to stop, high first."""
    if peak_to_peak <= 0 or frequency <= 0 or stop <= start:
        raise MeasurementError("a square needs a positive size and frequency, and stop above start")
    half_period = 0.5 / frequency
    times = start + half_period * np.arange(int(np.ceil((stop - start) / half_period)))
    signs = np.where(np.arange(times.size) % 2 == 0, 1.0, -1.0)
    return step_points(level, times, level + 0.5 * peak_to_peak * signs, edge)


# ----------------------------------------------------------------------------
# Codes of given samples
# ----------------------------------------------------------------------------

def codes_of_samples(table, vdd, instants):
    """Code and valid flag of the conversion held at each instant."""
    time = table["time"]
    edges = rising_edges(time, table["v(clkl)"], vdd / 2)
    instants = np.asarray(instants, dtype=float)
    index = np.searchsorted(edges, instants, side="right") + LATENCY_EDGES - 1
    if np.any(index >= edges.size) or edges[index].max() + READ_DELAY > time[-1]:
        raise MeasurementError("the record ends before the code of the last sample")

    reads = edges[index] + READ_DELAY
    bits = [sample(time, table[name], reads) for name in CODE_BITS]
    valid = sample(time, table["v(valid)"], reads) > vdd / 2
    return word(bits, vdd / 2), valid


# ----------------------------------------------------------------------------
# Edge search
# ----------------------------------------------------------------------------

def checked_staircase(levels_ua, codes):
    """Levels, codes and step of a fine staircase of equal rising steps, one code a level."""
    levels = np.asarray(levels_ua, dtype=float)
    codes = np.asarray(codes)
    if levels.ndim != 1 or levels.shape != codes.shape or levels.size < 3:
        raise MeasurementError("the staircase needs at least three levels, each with one code")
    if not np.all(np.isfinite(levels)) or np.any(np.diff(levels) <= 0):
        raise MeasurementError("the staircase levels must be finite and rise")
    if not np.issubdtype(codes.dtype, np.integer):
        raise MeasurementError("codes must be integers")
    step = (levels[-1] - levels[0]) / (levels.size - 1)
    if not np.allclose(np.diff(levels), step, rtol=1e-6, atol=0.0):
        raise MeasurementError("the staircase steps must be equal")
    return levels, codes, step


def transitions(levels_ua, codes, entered):
    """Input in uA at which each code of entered is entered from below, from a fine staircase.

    As for the code edges, each transition is placed by counting: it lies as
    many steps above the first level as there are codes below it, less half a
    step. The staircase must start below every transition and end above it.
    """
    levels, codes, step = checked_staircase(levels_ua, codes)
    placed = []
    for code in entered:
        below = np.count_nonzero(codes < code)
        if codes[0] >= code or codes[-1] < code or below == 0:
            raise MeasurementError(f"the staircase from {levels[0]:g} to {levels[-1]:g} uA does not hold "
                                   f"the transition into code {code}")
        placed.append(levels[0] + step * (below - 0.5))
    return np.array(placed)


def nearest_code_span(levels_ua, codes, target_ua):
    """The code whose centre lies nearest the target, with its two edges, from a fine staircase.

    Codes flicker over a few steps near an edge, so each edge is placed by
    counting: the lower edge of code c lies as many steps above the first level
    as there are codes below c, less half a step. On a clean staircase this is
    midway between the last step below c and the first step on it. The staircase
    must start below the code and end above it.
    """
    levels, codes, step = checked_staircase(levels_ua, codes)

    def span(code):
        lower = levels[0] + step * (np.count_nonzero(codes < code) - 0.5)
        upper = levels[0] + step * (np.count_nonzero(codes <= code) - 0.5)
        return CodeSpan(int(code), float(lower), float(upper))

    home = int(codes[np.argmin(np.abs(levels - target_ua))])
    if codes[0] >= home:
        raise MeasurementError(f"the staircase does not reach the lower edge of code {home}")
    if codes[-1] <= home:
        raise MeasurementError(f"the staircase does not reach the upper edge of code {home}")

    inside = [code for code in np.unique(codes) if codes[0] < code < codes[-1]]
    return min((span(code) for code in inside), key=lambda found: (abs(found.centre_ua - target_ua), found.code != home))


# ----------------------------------------------------------------------------
# Ripple figures
# ----------------------------------------------------------------------------

def ripple_spread(codes, quiet_code):
    """Worst deviation from the quiet code and standard deviation, both in LSB."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 2:
        raise MeasurementError("the ripple record needs at least two codes")
    return worst_magnitude(codes - quiet_code), float(np.std(codes))
