# ============================================================================
# test_trim_steps.py: known answers for the trim step measurement
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rawcurrent.linearity import MeasurementError
from rawcurrent.trim_steps import DrawSteps, nominal_steps, read_draw, step_sigma, worst_draws

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "trim_steps.py"
CODES  = np.arange(32)


def ideal_jump(code_16=64.0):
    return code_16 * (1 + 0.0025 * (CODES - 16))


def write_record(path, jump, codes=CODES):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = "".join(f" {code:.10e}  {value:.10e}\n" for code, value in zip(codes, jump))
    path.write_text(" v-sweep           jump\n" + rows)


def write_run(folder, jumps):
    for index, jump in enumerate(jumps, start=1):
        write_record(folder / "spec" / "trim_steps" / f"tt_027C_1v80_sample_{index}" / "trim_steps.data", jump)


def run_script(folder, draws):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), "--draws", str(draws)],
                          capture_output=True, text=True)


# ----------------------------------------------------------------------------
# One draw
# ----------------------------------------------------------------------------

def test_ideal_dac_gives_unit_steps():
    assert np.allclose(nominal_steps(CODES, ideal_jump()), 1.0)


def test_short_step_is_read_in_nominal_steps():
    jump = ideal_jump()
    jump[:16] += 0.5 * 0.16
    steps = nominal_steps(CODES, jump)
    assert steps[15] == pytest.approx(0.5)
    assert np.allclose(np.delete(steps, 15), 1.0)


def test_falling_jump_gives_negative_steps():
    steps = nominal_steps(CODES, ideal_jump()[::-1])
    assert np.allclose(steps, -1.0, rtol=0.02)


def test_steps_scale_with_code_16_jump_not_absolute():
    assert np.allclose(nominal_steps(CODES, 2 * ideal_jump()), 1.0)


@pytest.mark.parametrize("codes", [CODES[:-1], CODES[::-1], CODES + 1])
def test_wrong_codes_fail(codes):
    with pytest.raises(MeasurementError):
        nominal_steps(codes, ideal_jump()[:codes.size])


def test_non_finite_or_negative_jump_fails():
    jump = ideal_jump()
    jump[4] = np.nan
    with pytest.raises(MeasurementError):
        nominal_steps(CODES, jump)
    with pytest.raises(MeasurementError):
        nominal_steps(CODES, -ideal_jump())


# ----------------------------------------------------------------------------
# Over the draws
# ----------------------------------------------------------------------------

def draw(name, low_code, low, high_code, high):
    steps = np.ones(31)
    steps[low_code] = low
    steps[high_code] = high
    return DrawSteps(name, steps)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_found_in_either_order(order):
    draws = [draw("a", 15, 0.4, 3, 1.2), draw("b", 7, 0.7, 1, 1.5)][::order]
    low, high = worst_draws(draws)
    assert (low.name, low.smallest, low.smallest_code) == ("a", 0.4, 15)
    assert (high.name, high.largest, high.largest_code) == ("b", 1.5, 1)


def test_sigma_of_a_step():
    draws = [draw("a", 15, 0.8, 3, 1.0), draw("b", 15, 1.2, 3, 1.0)]
    sigma = step_sigma(draws)
    assert sigma[15] == pytest.approx(np.std([0.8, 1.2], ddof=1))
    assert sigma[3] == pytest.approx(0.0)


def test_no_draws_fail():
    with pytest.raises(MeasurementError):
        worst_draws([])
    with pytest.raises(MeasurementError):
        step_sigma([draw("a", 15, 0.8, 3, 1.0)])


# ----------------------------------------------------------------------------
# Records and the script
# ----------------------------------------------------------------------------

def test_record_is_read(tmp_path):
    jump = ideal_jump()
    jump[:8] -= 0.3 * 0.16
    path = tmp_path / "trim_steps.data"
    write_record(path, jump)
    assert read_draw(path, "x").steps[7] == pytest.approx(1.3)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "trim_steps.data"
    path.write_text(" v-sweep jump\n 0 61.9\n 1 oops\n")
    with pytest.raises(MeasurementError):
        read_draw(path, "x")
    with pytest.raises(MeasurementError):
        read_draw(tmp_path / "missing.data", "x")


def test_script_prints_the_worst_over_the_draws(tmp_path):
    short = ideal_jump()
    short[:16] += 0.6 * 0.16
    long = ideal_jump()
    long[:4] -= 0.25 * 0.16
    write_run(tmp_path, [ideal_jump(), short, long])
    result = run_script(tmp_path, 3)
    assert result.returncode == 0, result.stderr
    assert "smallest_step = 0.400  (tt_027C_1v80_sample_2, 15 to 16)" in result.stdout
    assert "largest_step = 1.250  (tt_027C_1v80_sample_3, 3 to 4)" in result.stdout


def test_script_fails_on_missing_draws(tmp_path):
    write_run(tmp_path, [ideal_jump(), ideal_jump()])
    result = run_script(tmp_path, 3)
    assert result.returncode == 1
    assert "not 3" in result.stderr


def test_script_fails_on_garbled_draw(tmp_path):
    write_run(tmp_path, [ideal_jump(), ideal_jump()])
    record = tmp_path / "spec" / "trim_steps" / "tt_027C_1v80_sample_2" / "trim_steps.data"
    record.write_text(record.read_text().replace("6.", "x.", 1))
    result = run_script(tmp_path, 2)
    assert result.returncode == 1
