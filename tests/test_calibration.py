# ============================================================================
# test_calibration.py: trim search replay against hand-worked cases
# ============================================================================

import math

import numpy as np
import pytest

from rawcurrent.calibration import (
    DeadBand,
    backend_from_transitions,
    dead_band,
    difference_sum,
    forced_codes,
    predict_trim,
    sums_over_trims,
)

# ----------------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------------

# Ideal back end seen from the stage-2 input: 4 uA a code, first
# transition at -60 uA
IDEAL_TRANSITIONS = [-60.0 + 4.0 * j for j in range(31)]


def ideal_code(x2):
    return min(31, max(0, math.floor((x2 + 64.0) / 4.0)))


# calibration currents at tt, uA
CAL_BASE = 15.15
CAL_STEP = 0.32


def standin_residue(gain_error, cal_base=CAL_BASE):
    table = np.empty((8, 2, 32))
    for k in range(8):
        x1 = cal_base + CAL_STEP * k
        for trim in range(32):
            gain = 2.0 * (1.0 + (trim - 16) * 0.0025 + gain_error)
            table[k, 0, trim] = gain * x1
            table[k, 1, trim] = gain * (x1 - 32.0)
    return table


def one_count_per_step_residue():
    # The d1 = 0 point moves by 1/8 of a back-end code a trim step
    table = np.empty((8, 2, 32))
    for k in range(8):
        for trim in range(32):
            table[k, 1, trim] = -7.75 + 0.5 * k
            table[k, 0, trim] = table[k, 1, trim] + 64.0 + 0.5 * (trim - 16)
    return table


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_one_count_per_step_settles_at_mid_code():
    prediction = predict_trim(IDEAL_TRANSITIONS, one_count_per_step_residue())
    assert prediction.trim == 16
    assert prediction.trials == (16, 24, 20, 18, 17)
    assert prediction.sums == (128, 136, 132, 130, 129)


def test_ideal_standin_settles_two_steps_high():
    # A sum of 128 keeps the bit. At trim 18 (+0.5 % of gain) every difference
    # is still 16; at trim 19 the d1 = +1 point at k = 3 reads -32.02 uA, one
    # code lower, so the sum is 129.
    prediction = predict_trim(IDEAL_TRANSITIONS, standin_residue(0.0))
    assert prediction.trim == 18
    assert prediction.trials == (16, 24, 20, 18, 19)
    assert prediction.sums == (128, 130, 129, 128, 129)


def test_gain_error_moves_trim_the_opposite_way():
    high = predict_trim(IDEAL_TRANSITIONS, standin_residue(0.01))
    low = predict_trim(IDEAL_TRANSITIONS, standin_residue(-0.01))
    assert high.trim == 14
    assert high.sums == (129, 127, 128, 128, 129)
    assert low.trim == 22


def test_trim_falls_as_gain_rises():
    errors = [-0.03, -0.02, -0.01, 0.0, 0.01, 0.02, 0.03]
    trims = [predict_trim(IDEAL_TRANSITIONS, standin_residue(e)).trim for e in errors]
    assert trims == [30, 26, 22, 18, 14, 10, 6]
    reverse = [predict_trim(IDEAL_TRANSITIONS, standin_residue(e)).trim for e in reversed(errors)]
    assert reverse == trims[::-1]


def test_swapped_forced_digits_give_negative_sums():
    prediction = predict_trim(IDEAL_TRANSITIONS, standin_residue(0.0)[:, ::-1, :])
    assert prediction.trim == 31
    assert all(-136 <= total <= -120 for total in prediction.sums)


# ----------------------------------------------------------------------------
# Tie rule and back-end forms
# ----------------------------------------------------------------------------

def test_sum_of_128_keeps_bit_and_129_clears_it():
    table = one_count_per_step_residue()
    assert difference_sum(IDEAL_TRANSITIONS, table, 16) == 128
    assert difference_sum(IDEAL_TRANSITIONS, table, 17) == 129

    kept = predict_trim(IDEAL_TRANSITIONS, table)
    assert kept.trials[0] == 16 and kept.trim >= 16

    shifted = table.copy()
    shifted[:, 0, :] = table[:, 0, :] + 0.5
    cleared = predict_trim(IDEAL_TRANSITIONS, shifted)
    assert cleared.sums[0] == 129
    assert cleared.trim < 16


def test_callable_and_transitions_agree():
    for gain_error in (-0.02, 0.0, 0.015):
        table = standin_residue(gain_error)
        assert predict_trim(ideal_code, table) == predict_trim(IDEAL_TRANSITIONS, table)


def test_current_on_a_transition_gives_lower_code():
    code = backend_from_transitions(IDEAL_TRANSITIONS)
    assert code(-60.0) == 0
    assert code(-59.999) == 1
    assert code(60.0) == 30
    assert code(100.0) == 31


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("shape", [(8, 2, 31), (2, 8, 32), (7, 2, 32), (8, 2)])
def test_wrong_residue_shape_raises(shape):
    with pytest.raises(ValueError):
        predict_trim(IDEAL_TRANSITIONS, np.zeros(shape))


def test_nan_in_residue_raises():
    table = standin_residue(0.0)
    table[3, 1, 20] = np.nan
    with pytest.raises(ValueError):
        predict_trim(IDEAL_TRANSITIONS, table)


def test_missing_inputs_raise():
    with pytest.raises(ValueError):
        predict_trim(None, standin_residue(0.0))
    with pytest.raises(ValueError):
        predict_trim(IDEAL_TRANSITIONS, None)


@pytest.mark.parametrize("transitions", [
    IDEAL_TRANSITIONS[:-1],
    IDEAL_TRANSITIONS + [64.0],
    IDEAL_TRANSITIONS[:10] + [float("nan")] + IDEAL_TRANSITIONS[11:],
    IDEAL_TRANSITIONS[::-1],
])
def test_garbled_transitions_raise(transitions):
    with pytest.raises(ValueError):
        predict_trim(transitions, standin_residue(0.0))


@pytest.mark.parametrize("backend", [
    lambda x2: 32,
    lambda x2: -1,
    lambda x2: 3.5,
    lambda x2: True,
])
def test_bad_backend_code_raises(backend):
    with pytest.raises(ValueError):
        predict_trim(backend, standin_residue(0.0))


def test_trim_outside_range_raises():
    with pytest.raises(ValueError):
        difference_sum(IDEAL_TRANSITIONS, standin_residue(0.0), 32)


# ----------------------------------------------------------------------------
# Sums over the trim range and the dead band
# ----------------------------------------------------------------------------

def test_sums_over_trims_rise_one_count_a_step():
    sums = sums_over_trims(IDEAL_TRANSITIONS, one_count_per_step_residue())
    assert sums[16] == 128
    assert sums[0] == 112
    assert np.all(np.diff(sums[:25]) == 1)
    # the d1 = 0 points reach the last back-end code from trim 24 on
    assert np.all(sums[24:] == 136)


def test_dead_band_of_a_flat_stretch():
    sums = np.array([120] * 10 + [128] * 7 + [131] * 15)
    assert dead_band(sums) == DeadBand(10, 16, 7)
    assert dead_band(sums[::-1]) == DeadBand(15, 21, 7)


def test_dead_band_empty_names_the_trims_either_side():
    sums = np.array([126] * 12 + [130] * 20)
    assert dead_band(sums) == DeadBand(11, 12, 0)
    assert dead_band(np.full(32, 140)) == DeadBand(-1, 0, 0)
    assert dead_band(np.full(32, 100)) == DeadBand(31, 32, 0)


def test_dead_band_refuses_a_short_or_real_list():
    with pytest.raises(ValueError):
        dead_band(np.full(31, 128))
    with pytest.raises(ValueError):
        dead_band(np.full(32, 128.0))


def test_forced_codes_of_the_stand_in():
    codes = forced_codes(IDEAL_TRANSITIONS, one_count_per_step_residue(), 16)
    assert codes.shape == (8, 2)
    # d1 = +1 from -7.75 to -4.25 uA, between the transitions at -8 and -4 uA
    assert list(codes[:, 1]) == [14] * 8
    assert list(codes[:, 0] - codes[:, 1]) == [16] * 8
    with pytest.raises(ValueError):
        forced_codes(IDEAL_TRANSITIONS, one_count_per_step_residue(), 32)
