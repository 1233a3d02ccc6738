# ============================================================================
# test_model_run.py: code density and model records
# ============================================================================

import numpy as np
import pytest

from rawcurrent.linearity import MeasurementError
from rawcurrent.model_run import RAMP_POINTS, ramp_levels, ramp_linearity, read_codes

LOG = "cal_cycles = 97\ntrim_code = 16\n"


def quantize(levels, transitions):
    return np.searchsorted(transitions, levels, side="right")


def ideal_transitions():
    return -64.0 + 2.0 * np.arange(1, 64)


def test_ideal_quantizer_has_no_dnl_or_inl():
    levels = ramp_levels()
    result = ramp_linearity(levels, quantize(levels, ideal_transitions()))
    assert result.missing == 0
    assert np.max(np.abs(result.dnl)) < 0.02
    assert np.max(np.abs(result.inl)) < 0.02


def test_a_moved_transition_shows_in_dnl_of_both_neighbours():
    levels = ramp_levels()
    transitions = ideal_transitions()
    transitions[40] += 1.0
    result = ramp_linearity(levels, quantize(levels, transitions))
    assert result.dnl[39] == pytest.approx(0.5, abs=0.03)
    assert result.dnl[40] == pytest.approx(-0.5, abs=0.03)
    assert np.argmax(np.abs(result.inl)) == 40


def test_a_missing_code_is_counted():
    levels = ramp_levels()
    transitions = ideal_transitions()
    transitions[20] = transitions[21]
    result = ramp_linearity(levels, quantize(levels, transitions))
    assert result.missing == 1
    assert result.dnl.min() == pytest.approx(-1.0, abs=0.03)


def test_a_gain_error_is_no_dnl():
    levels = ramp_levels()
    result = ramp_linearity(levels, quantize(levels, 1.02 * ideal_transitions()))
    assert np.max(np.abs(result.dnl)) < 0.03


def test_ramp_must_be_uniform_long_and_full_scale():
    levels = ramp_levels()
    codes = quantize(levels, ideal_transitions())
    with pytest.raises(MeasurementError, match="uniform"):
        ramp_linearity(levels[::-1], codes[::-1])
    with pytest.raises(MeasurementError, match="short"):
        ramp_linearity(levels[:RAMP_POINTS // 8], codes[:RAMP_POINTS // 8])
    with pytest.raises(MeasurementError, match="full scale"):
        ramp_linearity(levels / 2, codes)


def test_records_pair_codes_with_their_levels(tmp_path):
    record = tmp_path / "codes.txt"
    record.write_text("-1.000000 31\n1.000000 32\n")
    codes = read_codes(record, [-1.0, 1.0], LOG)
    assert list(codes.codes) == [31, 32]
    assert codes.trim == 16
    assert codes.cycles == 97


def test_garbled_or_short_records_fail(tmp_path):
    record = tmp_path / "codes.txt"
    record.write_text("-1.000000 31\n1.000000 x\n")
    with pytest.raises(MeasurementError, match="unreadable"):
        read_codes(record, [-1.0, 1.0], LOG)
    record.write_text("-1.000000 31\n")
    with pytest.raises(MeasurementError, match="1 codes for 2 levels"):
        read_codes(record, [-1.0, 1.0], LOG)
    record.write_text("1.000000 31\n-1.000000 32\n")
    with pytest.raises(MeasurementError, match="other levels"):
        read_codes(record, [-1.0, 1.0], LOG)
    with pytest.raises(MeasurementError, match="trim code"):
        read_codes(record, [1.0, -1.0], "cal_cycles = 97\n")
    with pytest.raises(MeasurementError, match="does not exist"):
        read_codes(tmp_path / "none.txt", [1.0], LOG)
