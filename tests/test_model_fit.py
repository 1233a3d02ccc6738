# ============================================================================
# test_model_fit.py: known answers for the model's parameter fit
# ============================================================================

import numpy as np
import pytest

from rawcurrent.linearity import MeasurementError
from rawcurrent.model_fit import (
    MID_TRIM,
    STAGE_BAND,
    SUPPLY_STEP,
    fit_residue,
    fit_stage,
    flash_schedule,
    fit_flash,
    parse_noise,
    stage_schedule,
    supply_time_constant,
    threshold,
)

GAIN, OFFSET, HIGH, LOW = 2.013, 0.31, 64.45, 63.9


def residue_law(held, digit, gain=GAIN, offset=OFFSET, high=HIGH, low=LOW):
    return gain * held + offset - high * (digit == 1) + low * (digit == -1)


# ----------------------------------------------------------------------------
# Residue
# ----------------------------------------------------------------------------

def test_residue_fit_recovers_a_known_law():
    held = np.linspace(-60, 60, 16)
    digit = np.where(held > 16, 1, np.where(held > -16, 0, -1))
    fit = fit_residue(held, digit, residue_law(held, digit), "known")
    assert fit.gain == pytest.approx(GAIN, abs=1e-9)
    assert fit.offset == pytest.approx(OFFSET, abs=1e-9)
    assert fit.jump_high == pytest.approx(HIGH, abs=1e-9)
    assert fit.jump_low == pytest.approx(LOW, abs=1e-9)


def test_residue_fit_keeps_the_sign_of_the_jumps():
    held = np.linspace(-60, 60, 16)
    digit = np.where(held > 16, 1, np.where(held > -16, 0, -1))
    fit = fit_residue(held, digit, residue_law(held, digit, high=-HIGH, low=-LOW), "swapped")
    assert fit.jump_high == pytest.approx(-HIGH, abs=1e-9)
    assert fit.jump_low == pytest.approx(-LOW, abs=1e-9)


def test_residue_fit_needs_every_digit():
    held = np.linspace(0, 60, 16)
    digit = np.where(held > 16, 1, 0)
    with pytest.raises(MeasurementError, match="digit -1"):
        fit_residue(held, digit, residue_law(held, digit), "one-sided")


# ----------------------------------------------------------------------------
# Thresholds
# ----------------------------------------------------------------------------

def test_threshold_is_the_midpoint_of_the_change():
    x = np.arange(12.0, 20.01, 0.5)
    assert threshold(x, x > 15.8, "clean", STAGE_BAND) == pytest.approx(15.75)
    assert threshold(x[::-1], x[::-1] > 15.8, "reversed", STAGE_BAND) == pytest.approx(15.75)


def test_threshold_takes_a_narrow_mixed_range_whole():
    x = np.arange(12.0, 20.01, 0.5)
    decision = x > 15.8
    decision[x == 15.0] = True
    assert threshold(x, decision, "mixed", STAGE_BAND) == pytest.approx(15.25)


def test_threshold_refuses_a_wide_mixed_range_or_no_change():
    x = np.arange(12.0, 20.01, 0.5)
    decision = x > 15.8
    decision[x == 12.5] = True
    with pytest.raises(MeasurementError, match="mixed"):
        threshold(x, decision, "wide", STAGE_BAND)
    with pytest.raises(MeasurementError, match="does not change"):
        threshold(x, x > 30, "flat", STAGE_BAND)


# ----------------------------------------------------------------------------
# Stage and flash from synthetic reads
# ----------------------------------------------------------------------------

SH_GAIN, PEDESTAL, SH_SUPPLY = 1.002, 0.04, 0.6
THRESHOLD, THRESHOLD_SUPPLY = 15.7, -2.0
CAL_BASE, CAL_STEP = 15.15, 0.32


def stage_reads(trimmed, sign=1):
    """Reads of a stage deck made from known parameters; sign -1 swaps the comparators' outputs."""
    points = stage_schedule(trimmed)
    values = {name: [] for name in ("input_ua", "held_ua", "residue_ua", "v(a)", "v(b)")}
    for point in points:
        shift = SUPPLY_STEP if point.supply_high else 0.0
        x = point.level
        held = SH_GAIN * x + PEDESTAL + SH_SUPPLY * shift
        if point.cal >= 0:
            held += SH_GAIN * (CAL_BASE + CAL_STEP * point.cal)
        edge = THRESHOLD + THRESHOLD_SUPPLY * shift
        a, b = held > edge, held > -edge
        if sign < 0:
            a, b = not b, not a
        digit = 1 if a else (0 if b else -1)
        gain = GAIN * (1 + 0.002 * (point.trim - MID_TRIM))
        values["input_ua"].append(x)
        values["held_ua"].append(held)
        values["residue_ua"].append(residue_law(np.array(held), np.array(digit), gain=gain))
        values["v(a)"].append(a)
        values["v(b)"].append(b)
    return {name: np.array(column) for name, column in values.items()}, points


def test_stage_fit_recovers_known_parameters():
    values, points = stage_reads(True)
    parameters, fits = fit_stage(values, points, True)
    assert parameters["sh_gain"] == pytest.approx(SH_GAIN, abs=1e-9)
    assert parameters["sh_pedestal"] == pytest.approx(PEDESTAL, abs=1e-9)
    assert parameters["sh_supply"] == pytest.approx(SH_SUPPLY, abs=1e-6)
    assert parameters["threshold_high"] == pytest.approx(THRESHOLD, abs=0.26)
    assert parameters["threshold_low"] == pytest.approx(-THRESHOLD, abs=0.26)
    assert parameters["cal_base"] == pytest.approx(CAL_BASE, abs=1e-9)
    assert parameters["cal_step"] == pytest.approx(CAL_STEP, abs=1e-9)
    assert parameters["residue_supply"] == pytest.approx(0.0, abs=1e-6)
    assert fits[0].gain == pytest.approx(GAIN * (1 - 0.032), abs=1e-9)
    assert fits[31].gain == pytest.approx(GAIN * (1 + 0.030), abs=1e-9)
    assert fits[MID_TRIM].jump_high == pytest.approx(HIGH, abs=1e-9)


def test_stage_fit_refuses_swapped_comparators():
    values, points = stage_reads(False, sign=-1)
    with pytest.raises(MeasurementError):
        fit_stage(values, points, False)


def test_flash_fit_recovers_thresholds_and_their_supply_shift():
    points = flash_schedule()
    true = {1: -31.4, 2: -0.6, 3: 31.4}
    values = {"input_ua": np.array([point.level for point in points])}
    for number, level in true.items():
        shift = np.array([1.5 if point.supply_high else 0.0 for point in points])
        values[f"v(f{number})"] = values["input_ua"] > level + shift
    found = fit_flash(values, points)
    for number, level in true.items():
        assert found[number][0] == pytest.approx(level, abs=0.5)
        assert found[number][1] == pytest.approx(1.5 / SUPPLY_STEP, abs=0.5 / SUPPLY_STEP + 1e-9)


# ----------------------------------------------------------------------------
# Supply time constant
# ----------------------------------------------------------------------------

def test_time_constant_of_a_plain_exponential():
    time = np.arange(0, 1100e-9, 0.5e-9)
    step = 700e-9
    current = 80 + 0.5 * (time >= step) * (1 - np.exp(-(time - step) / 60e-9))
    assert supply_time_constant(time, current, step) == pytest.approx(60e-9, abs=1e-9)


def test_time_constant_after_an_overshoot_takes_the_last_excursion():
    time = np.arange(0, 1100e-9, 0.5e-9)
    step = 700e-9
    after = np.clip(time - step, 0, None)
    current = 80 + (time >= step) * (0.2 + 0.6 * np.exp(-after / 50e-9))
    # the overshoot of 0.6 decays to within 0.2/e of the final value after
    # 50 ns * ln(0.6 e / 0.2)
    assert supply_time_constant(time, current, step) == pytest.approx(50e-9 * np.log(3 * np.e), abs=1e-9)


def test_time_constant_refuses_a_step_that_moves_nothing():
    time = np.arange(0, 1100e-9, 0.5e-9)
    with pytest.raises(MeasurementError, match="only"):
        supply_time_constant(time, np.full_like(time, 80.0), 700e-9)


# ----------------------------------------------------------------------------
# Noise log
# ----------------------------------------------------------------------------

NOISE_LOG = """gain_held = 2.0
gain_gate = 4.0e3
gain_comparator = 8.0e3
gate_noise = 1.0e-3
comparator_noise = 4.0e-3
"""


def test_noise_is_referred_to_the_held_current():
    held, comparator = parse_noise(NOISE_LOG)
    assert held == pytest.approx(0.5)
    assert comparator == pytest.approx(1.0)


def test_noise_log_missing_or_garbled_fails():
    with pytest.raises(MeasurementError, match="0 lines of gate_noise"):
        parse_noise(NOISE_LOG.replace("gate_noise", "other"))
    with pytest.raises(MeasurementError, match="unreadable"):
        parse_noise(NOISE_LOG.replace("4.0e-3", "four"))
    with pytest.raises(MeasurementError, match="positive"):
        parse_noise(NOISE_LOG.replace("1.0e-3", "-1.0e-3"))
