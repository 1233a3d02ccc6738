# ============================================================================
# calibration.py: bit-exact replay of the stage-1 trim search
# ============================================================================

from dataclasses import dataclass
from typing import Callable, Sequence, Union

import numpy as np

# ----------------------------------------------------------------------------
# Search constants
# ----------------------------------------------------------------------------

TRIM_BITS       = 5
TRIM_CODES      = 1 << TRIM_BITS
CAL_STEPS       = 8
FORCED_DIGITS   = 2
BACKEND_CODES   = 32
SUM_TARGET      = 128

BackendCode = Union[Callable[[float], int], Sequence[float], np.ndarray]


@dataclass(frozen=True)
class TrimPrediction:
    trim: int
    trials: tuple
    sums: tuple


# ----------------------------------------------------------------------------
# Back-end transfer
# ----------------------------------------------------------------------------

def backend_from_transitions(transitions) -> Callable[[float], int]:
    """Back-end code counting the transitions that lie strictly below x2.

    transitions holds the 31 back-end transition currents in uA, ascending.
    A current exactly on a transition gives the lower code, as a comparator
    reports high only above its threshold.
    """
    edges = np.asarray(transitions, dtype=float)
    if edges.shape != (BACKEND_CODES - 1,):
        raise ValueError(f"expected {BACKEND_CODES - 1} back-end transitions, got shape {edges.shape}")
    if not np.all(np.isfinite(edges)):
        raise ValueError("back-end transitions contain a non-finite value")
    if np.any(np.diff(edges) < 0.0):
        raise ValueError("back-end transitions are not in ascending order")

    def code(x2: float) -> int:
        return int(np.searchsorted(edges, x2, side="left"))

    return code


def _backend_callable(backend: BackendCode) -> Callable[[float], int]:
    if backend is None:
        raise ValueError("no back-end transfer given")
    if callable(backend):
        return backend
    return backend_from_transitions(backend)


def _checked_code(backend: Callable[[float], int], x2: float) -> int:
    code = backend(x2)
    if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)):
        raise ValueError(f"back-end code {code!r} at {x2} uA is not an integer")
    if not 0 <= code < BACKEND_CODES:
        raise ValueError(f"back-end code {code} at {x2} uA lies outside 0..{BACKEND_CODES - 1}")
    return int(code)


# ----------------------------------------------------------------------------
# Residue table
# ----------------------------------------------------------------------------

def checked_residue(residue) -> np.ndarray:
    """Stage-2 input currents in uA, indexed [k, forced digit, trim].

    Forced digit index 0 is d1 = 0 and index 1 is d1 = +1.
    """
    if residue is None:
        raise ValueError("no stage-1 residue table given")
    table = np.asarray(residue, dtype=float)
    expected = (CAL_STEPS, FORCED_DIGITS, TRIM_CODES)
    if table.shape != expected:
        raise ValueError(f"residue table has shape {table.shape}, expected {expected}")
    if not np.all(np.isfinite(table)):
        raise ValueError("residue table contains a non-finite value")
    return table


# ----------------------------------------------------------------------------
# Search replay
# ----------------------------------------------------------------------------

def difference_sum(backend: BackendCode, residue, trim: int) -> int:
    """Sum over k of back-end code at d1 = 0 minus back-end code at d1 = +1."""
    code = _backend_callable(backend)
    table = checked_residue(residue)
    if not 0 <= trim < TRIM_CODES:
        raise ValueError(f"trim {trim} lies outside 0..{TRIM_CODES - 1}")

    total = 0
    for k in range(CAL_STEPS):
        total += _checked_code(code, table[k, 0, trim]) - _checked_code(code, table[k, 1, trim])
    return total


def search_trim(sum_at: Callable[[int], int]) -> TrimPrediction:
    """Trim code that the logic settles to, given the difference sum of each trial, bit by bit."""
    trim = 0
    trials = []
    sums = []
    for bit in reversed(range(TRIM_BITS)):
        trial = trim | (1 << bit)
        total = sum_at(trial)
        trials.append(trial)
        sums.append(total)

        # A sum of exactly 128 keeps the bit, as in the logic
        trim = trial & ~(1 << bit) if total > SUM_TARGET else trial

    return TrimPrediction(trim=trim, trials=tuple(trials), sums=tuple(sums))


def predict_trim(backend: BackendCode, residue) -> TrimPrediction:
    """Trim code that the logic settles to, with each bit's trial and sum."""
    code = _backend_callable(backend)
    table = checked_residue(residue)
    return search_trim(lambda trial: difference_sum(code, table, trial))


# ----------------------------------------------------------------------------
# Sum over the trim range
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class DeadBand:
    low: int
    high: int
    count: int


def sums_over_trims(backend: BackendCode, residue) -> np.ndarray:
    """Difference sum at every trim code, 0 to 31."""
    code = _backend_callable(backend)
    table = checked_residue(residue)
    return np.array([difference_sum(code, table, trim) for trim in range(TRIM_CODES)], dtype=int)


def dead_band(sums) -> DeadBand:
    """Lowest and highest trim whose sum equals the target, and how many do.

    With no sum on the target the band is empty: low is the last trim below
    it and high the first above it (-1 or 32 where the range has none).
    """
    sums = np.asarray(sums)
    if sums.shape != (TRIM_CODES,) or not np.issubdtype(sums.dtype, np.integer):
        raise ValueError(f"expected {TRIM_CODES} integer sums, got {sums.dtype} of shape {sums.shape}")
    on_target = np.nonzero(sums == SUM_TARGET)[0]
    if on_target.size:
        return DeadBand(int(on_target[0]), int(on_target[-1]), int(on_target.size))
    below = np.nonzero(sums < SUM_TARGET)[0]
    above = np.nonzero(sums > SUM_TARGET)[0]
    return DeadBand(int(below[-1]) if below.size else -1, int(above[0]) if above.size else TRIM_CODES, 0)


def forced_codes(backend: BackendCode, residue, trim: int) -> np.ndarray:
    """Back-end codes of one bit's forced conversions, [k, forced digit]."""
    code = _backend_callable(backend)
    table = checked_residue(residue)
    if not 0 <= trim < TRIM_CODES:
        raise ValueError(f"trim {trim} lies outside 0..{TRIM_CODES - 1}")
    return np.array([[_checked_code(code, table[k, digit, trim]) for digit in range(FORCED_DIGITS)]
                     for k in range(CAL_STEPS)], dtype=int)
