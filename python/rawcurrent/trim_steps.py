# ============================================================================
# trim_steps.py: trim DAC steps of the stage-1 jump over mismatch draws
# ============================================================================

from dataclasses import dataclass

import numpy as np

from rawcurrent.linearity import MeasurementError, read_table

CODES        = 32
NOMINAL_CODE = 16
STEP_SHARE   = 0.0025


@dataclass(frozen=True)
class DrawSteps:
    name: str
    steps: np.ndarray

    @property
    def smallest(self):
        return float(self.steps.min())

    @property
    def largest(self):
        return float(self.steps.max())

    @property
    def smallest_code(self):
        return int(np.argmin(self.steps))

    @property
    def largest_code(self):
        return int(np.argmax(self.steps))


# ----------------------------------------------------------------------------
# One draw
# ----------------------------------------------------------------------------

def nominal_steps(codes, jump):
    """Steps of the jump from each code to the next, in 0.25 % of the code-16 jump."""
    codes = np.asarray(codes, dtype=float)
    jump = np.asarray(jump, dtype=float)
    if codes.shape != (CODES,) or jump.shape != (CODES,):
        raise MeasurementError(f"expected {CODES} codes, got {codes.size}")
    if not np.array_equal(codes, np.arange(CODES)):
        raise MeasurementError("codes must run 0 to 31 in order")
    if not np.all(np.isfinite(jump)):
        raise MeasurementError("jump values must be finite")
    if jump[NOMINAL_CODE] <= 0:
        raise MeasurementError(f"code-16 jump is {jump[NOMINAL_CODE]:g} uA, not positive")
    return np.diff(jump) / (STEP_SHARE * jump[NOMINAL_CODE])


def read_draw(path, name):
    table = read_table(path, ["v-sweep", "jump"])
    return DrawSteps(name, nominal_steps(table["v-sweep"], table["jump"]))


# ----------------------------------------------------------------------------
# Over the draws
# ----------------------------------------------------------------------------

def worst_draws(draws):
    """Draws holding the smallest and the largest step."""
    if not draws:
        raise MeasurementError("no draws to judge")
    low = min(draws, key=lambda draw: draw.smallest)
    high = max(draws, key=lambda draw: draw.largest)
    return low, high


def step_sigma(draws):
    """Sample standard deviation of each step over the draws."""
    if len(draws) < 2:
        raise MeasurementError("a standard deviation needs at least two draws")
    return np.std(np.array([draw.steps for draw in draws]), axis=0, ddof=1)
