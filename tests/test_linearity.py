# ============================================================================
# test_linearity.py: known answers for the S/H linearity measurement
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rawcurrent.linearity import (
    MeasurementError,
    fit_line,
    period_instants,
    read_table,
    sample,
    worst_magnitude,
)

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "sh_linearity.py"
LEVELS = np.linspace(-64.0, 64.0, 33)


def bump_residual(x, index, height):
    """Residual that a least-squares line leaves of a single-point bump."""
    centred = x - x.mean()
    share = 1 / x.size + centred[index] * centred / np.sum(centred ** 2)
    residual = -height * share
    residual[index] += height
    return residual


def write_record(path, input_ua, output_ua, period=50e-9, first=450e-9):
    """A bench record on a 1 ns grid: level k from 20 ns before period k, its held output from 25 ns into it."""
    time = np.arange(0.0, first + period * len(input_ua) + 1e-12, 1e-9)
    input_index = np.clip(np.floor((time - first + 20e-9) / period).astype(int), 0, len(input_ua) - 1)
    output_index = np.clip(np.floor((time - first - 25e-9) / period).astype(int), 0, len(output_ua) - 1)
    rows = zip(time, np.asarray(input_ua)[input_index], np.asarray(output_ua)[output_index])
    path.write_text("time input_ua output_ua\n" + "".join(f"{t:.12e} {x:.9e} {y:.9e}\n" for t, x, y in rows))


# ----------------------------------------------------------------------------
# Line fit
# ----------------------------------------------------------------------------

def test_line_with_bump_gives_the_bump():
    bump = np.zeros_like(LEVELS)
    bump[10] = 0.4
    fit = fit_line(LEVELS, 0.998 * LEVELS + 0.3 + bump)

    expected = bump_residual(LEVELS, 10, 0.4)
    assert fit.deviations == pytest.approx(expected, abs=1e-9)
    assert fit.max_deviation == pytest.approx(expected[10], abs=1e-9)
    assert fit.max_deviation == pytest.approx(0.4 * (1 - 1 / 33 - 24.0 ** 2 / np.sum(LEVELS ** 2)), abs=1e-9)


def test_gain_of_two_is_reported():
    fit = fit_line(LEVELS, 2.0 * LEVELS + 1.0)
    assert fit.gain == pytest.approx(2.0, abs=1e-9)
    assert fit.offset == pytest.approx(1.0, abs=1e-9)
    assert fit.max_deviation == pytest.approx(0.0, abs=1e-9)


def test_swapped_sign_is_reported():
    fit = fit_line(LEVELS, -LEVELS + 0.25)
    assert fit.gain == pytest.approx(-1.0, abs=1e-9)
    assert fit.offset == pytest.approx(0.25, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.3, -0.5), (-0.5, 0.3), (0.5, -0.3), (-0.3, 0.5)])
def test_worst_deviation_in_either_order(first, second):
    height = np.zeros_like(LEVELS)
    height[5], height[27] = first, second
    expected = bump_residual(LEVELS, 5, first) + bump_residual(LEVELS, 27, second)

    fit = fit_line(LEVELS, LEVELS + height)
    assert fit.max_deviation == pytest.approx(np.max(np.abs(expected)), abs=1e-9)
    assert fit.max_deviation > 0.4


@pytest.mark.parametrize("values, worst", [([0.2, -0.7], 0.7), ([-0.7, 0.2], 0.7), ([0.7, -0.2], 0.7), ([-0.2, 0.7], 0.7)])
def test_worst_magnitude_in_either_order(values, worst):
    assert worst_magnitude(values) == pytest.approx(worst)


@pytest.mark.parametrize("x, y", [
    ([1.0, 2.0], [1.0, 2.0]),
    ([1.0, 1.0, 1.0], [1.0, 2.0, 3.0]),
    ([1.0, 2.0, 3.0], [1.0, np.nan, 3.0]),
    ([1.0, 2.0, 3.0], [1.0, 2.0]),
])
def test_unfit_data_raises(x, y):
    with pytest.raises(MeasurementError):
        fit_line(x, y)


def test_empty_worst_raises():
    with pytest.raises(MeasurementError):
        worst_magnitude([])


# ----------------------------------------------------------------------------
# Records and sampling
# ----------------------------------------------------------------------------

def test_sampling_reads_each_period():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 10.0, 20.0, 30.0])
    instants = period_instants(0.5, 1.0, 0.25, 3)
    assert sample(time, values, instants) == pytest.approx([7.5, 17.5, 27.5])


def test_sampling_outside_the_record_raises():
    with pytest.raises(MeasurementError):
        sample([0.0, 1.0], [0.0, 1.0], [0.5, 1.5])


def test_missing_record_raises(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "absent.data", ["time"])


@pytest.mark.parametrize("text", [
    "",
    "time input_ua output_ua\n0 1 2\n",
    "time input_ua\n0 1\n1 2\n2 3\n",
    "time input_ua output_ua\n0 1 2\n1 2\n2 3 4\n",
    "time input_ua output_ua\n0 1 2\n1 x 3\n2 3 4\n",
    "time input_ua output_ua\n0 1 2\n1 nan 3\n2 3 4\n",
])
def test_garbled_record_raises(tmp_path, text):
    path = tmp_path / "garbled.data"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_table(path, ["time", "input_ua", "output_ua"])


# ----------------------------------------------------------------------------
# Bench script
# ----------------------------------------------------------------------------

def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def figures(stdout):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in stdout.splitlines())}


def test_script_reports_a_known_bump(tmp_path):
    held = 0.99 * LEVELS - 0.2
    held[20] += 0.6
    write_record(tmp_path / "sh_linearity.data", LEVELS, held)

    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["max_dev_ua"] == pytest.approx(bump_residual(LEVELS, 20, 0.6)[20], abs=1e-3)
    assert result["gain"] == pytest.approx(0.99 + 0.6 * 16.0 / np.sum(LEVELS ** 2), abs=1e-4)
    assert result["hold_change_ua"] == pytest.approx(0.0, abs=1e-3)


def test_script_fails_without_a_record(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "max_dev_ua" not in done.stdout


def test_script_fails_on_a_short_staircase(tmp_path):
    write_record(tmp_path / "sh_linearity.data", LEVELS / 2, LEVELS / 2)
    done = run_script(tmp_path)
    assert done.returncode != 0
