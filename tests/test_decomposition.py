# ============================================================================
# test_decomposition.py: fits of the mismatch decomposition on made-up reads
# ============================================================================

import numpy as np
import pytest

from rawcurrent.decomposition import (FLASH, FLASH_NOMINAL, STAGE_NOMINAL, FINE_STEP, fine_levels, fit_flash, fit_stage,
                                      read_comparators, read_static, static_points)
from rawcurrent.linearity import MeasurementError

IE = 80.0


def held_copies(in_p, in_n, cp, cn, offset):
    return cp * (in_p + offset) + IE, cn * in_n + IE


def stage_reads(cp=1.004, cn=0.996, offset=1.5, gp=2.02, gn=1.98, dac_a=16.2, dac_b=15.9, high=2.0, low=-3.0,
                sink=0.7):
    """Static and fine comparator reads of a stage with known terms; offset adds to the p input."""
    points = static_points()
    in_p = np.array([point[0] for point in points])
    in_n = np.array([point[1] for point in points])
    digit = np.array([point[2] for point in points])
    held_p, held_n = held_copies(in_p, in_n, cp, cn, offset)
    # mirror inputs carry the held copies and the DAC units (A on p, B on n at d = 0)
    mirror_p = held_p + np.where(digit == 1, 0.0, dac_a) + np.where(digit == -1, dac_b, 0.0)
    mirror_n = held_n + np.where(digit == 1, dac_a, 0.0) + np.where(digit == -1, 0.0, dac_b)
    common = 0.5 * (mirror_p + mirror_n)
    static = {"group": np.array([point[3] for point in points]), "digit": digit, "in_p": in_p, "in_n": in_n,
              "held_p": held_p, "held_n": held_n,
              "res_p": gp * mirror_p - 2 * common + sink, "res_n": gn * mirror_n - 2 * common}
    # the fine windows sit around the crossings on the input axis, as the coarse pass finds them
    levels = fine_levels({1: [STAGE_NOMINAL + high - offset, -STAGE_NOMINAL + low - offset]})[1]
    fine_p = np.array([level[0] for level in levels])
    fine_n = np.array([level[1] for level in levels])
    fine_held_p, fine_held_n = held_copies(fine_p, fine_n, cp, cn, offset)
    held = fine_held_p - fine_held_n
    fine = {"in_p": fine_p, "in_n": fine_n, "held_p": fine_held_p, "held_n": fine_held_n,
            "a": held > STAGE_NOMINAL + high, "b": held > -STAGE_NOMINAL + low}
    return static, fine


def test_stage_terms_known_answer():
    terms = fit_stage(*stage_reads(), 1)
    assert terms.copy_gain_p == pytest.approx(1.004, abs=1e-9)
    assert terms.copy_gain_n == pytest.approx(0.996, abs=1e-9)
    assert terms.sh_offset_ua == pytest.approx(1.004 * 1.5 / 1.0, rel=1e-6)
    assert terms.residue_gain_p == pytest.approx(2.02, abs=1e-9)
    assert terms.residue_gain_n == pytest.approx(1.98, abs=1e-9)
    # A against B and the part of the line's offset that the units give
    assert terms.dac_ratio_pct == pytest.approx(100 * (16.2 / 15.9 - 1), rel=0.05)
    assert terms.comparator_high_ua == pytest.approx(2.0, abs=0.3)
    assert terms.comparator_low_ua == pytest.approx(-3.0, abs=0.3)


def test_mirror_offset_follows_gain_difference():
    # Gp - Gn = 0.04 at a mirror input near 96 uA common mode gives about 3.8 uA
    terms = fit_stage(*stage_reads(cp=1.0, cn=1.0, offset=0.0, dac_a=16.0, dac_b=16.0, sink=0.0), 2)
    assert terms.dac_offset_ua == pytest.approx(0.0, abs=1e-6)
    assert terms.mirror_offset_ua == pytest.approx(0.04 * (IE + 16.0), rel=1e-3)


def test_swapped_sides_change_signs():
    straight = fit_stage(*stage_reads(offset=2.0, high=1.0, low=-1.0), 3)
    swapped = fit_stage(*stage_reads(offset=-2.0, high=-1.0, low=1.0), 3)
    assert straight.sh_offset_ua > 1.5 and swapped.sh_offset_ua < -1.5
    assert straight.comparator_high_ua > 0.5 and swapped.comparator_high_ua < -0.5
    assert straight.comparator_low_ua < -0.5 and swapped.comparator_low_ua > 0.5


def test_factor_two_in_copy_gain_is_seen():
    terms = fit_stage(*stage_reads(cp=1.0, cn=1.0), 4)
    doubled = fit_stage(*stage_reads(cp=1.0, cn=1.0, gp=4.04, gn=3.96), 4)
    assert doubled.residue_gain == pytest.approx(2 * terms.residue_gain, rel=1e-6)


def test_copy_gain_far_from_one_fails():
    with pytest.raises(MeasurementError, match="copy gain"):
        fit_stage(*stage_reads(cp=0.3), 1)


def test_comparator_stuck_fails():
    static, fine = stage_reads()
    fine["a"] = np.zeros_like(fine["a"])
    with pytest.raises(MeasurementError, match="does not change"):
        fit_stage(static, fine, 1)


def flash_reads(offsets=(0.5, -0.8, 1.2)):
    points = static_points()
    in_p = np.array([point[0] for point in points])
    in_n = np.array([point[1] for point in points])
    static = {"group": np.array([point[3] for point in points]), "digit": np.zeros(len(points)),
              "in_p": in_p, "in_n": in_n, "held_p": in_p + IE, "held_n": in_n + IE}
    levels = fine_levels({FLASH: [nominal + offset for nominal, offset in zip(FLASH_NOMINAL, offsets)]})[FLASH]
    fine_p = np.array([level[0] for level in levels])
    fine_n = np.array([level[1] for level in levels])
    fine = {"in_p": fine_p, "in_n": fine_n, "held_p": fine_p + IE, "held_n": fine_n + IE}
    for number, (nominal, offset) in enumerate(zip(FLASH_NOMINAL, offsets), start=1):
        fine[f"f{number}"] = fine_p - fine_n > nominal + offset
    return static, fine


def test_flash_offsets_in_either_order():
    for offsets in ((0.5, -0.8, 1.2), (1.2, -0.8, 0.5)):
        terms = fit_flash(*flash_reads(offsets))
        assert terms.comparators_ua == pytest.approx(offsets, abs=FINE_STEP)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="does not exist"):
        read_static(tmp_path / "none.data", static_points())


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "coarse.data"
    path.write_text("time in1p\n0 1\n1 garbled\n")
    with pytest.raises(MeasurementError):
        read_comparators(path, {1: [(0.0, 0.0)] * 3}, 1.8)
