# ============================================================================
# test_ripple.py: edge search, ripple spread and bench waveforms
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rawcurrent.converter_run import check_log, cpu_seconds
from rawcurrent.linearity import MeasurementError
from rawcurrent.ripple import (
    codes_of_samples,
    nearest_code_span,
    ripple_spread,
    square_points,
    staircase,
    step_points,
    transitions,
)

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "ripple.py"
VDD    = 1.8
LEVELS = staircase(-2.0, 4.0, 0.125)


def quantizer(offset_ua):
    return np.floor((LEVELS - offset_ua) / 2.0).astype(int) + 32


# ----------------------------------------------------------------------------
# Edge search
# ----------------------------------------------------------------------------

def test_staircase_holds_both_ends():
    assert LEVELS.size == 49
    assert (LEVELS[0], LEVELS[24], LEVELS[-1]) == (-2.0, 1.0, 4.0)


def test_edges_of_a_code_moved_up():
    span = nearest_code_span(LEVELS, quantizer(0.3), 1.0)
    assert span.code == 32
    assert (span.lower_ua, span.upper_ua) == pytest.approx((0.3125, 2.3125))
    assert span.centre_ua == pytest.approx(1.3125)


def test_edges_of_a_code_moved_down():
    span = nearest_code_span(LEVELS, quantizer(-0.3), 1.0)
    assert span.code == 32
    assert span.centre_ua == pytest.approx(0.6875)


def test_a_narrow_upper_neighbour_with_the_nearer_centre_is_taken():
    # code 32 over [-0.9, 1.1], centre 0.1; code 33 over [1.1, 2.5], centre 1.8
    codes = np.select([LEVELS < -0.9, LEVELS < 1.1, LEVELS < 2.5], [31, 32, 33], 34)
    assert nearest_code_span(LEVELS, codes, 1.0).code == 33


def test_a_narrow_lower_neighbour_with_the_nearer_centre_is_taken():
    # code 31 over [-0.5, 0.9], centre 0.2; code 32 over [0.9, 2.9], centre 1.9
    codes = np.select([LEVELS < -0.5, LEVELS < 0.9, LEVELS < 2.9], [30, 31, 32], 33)
    assert nearest_code_span(LEVELS, codes, 1.0).code == 31


def test_a_missing_upper_edge_fails():
    codes = np.where(LEVELS < -1.0, 31, 32)
    with pytest.raises(MeasurementError, match="upper edge"):
        nearest_code_span(LEVELS, codes, 1.0)


def test_a_missing_lower_edge_fails():
    codes = np.where(LEVELS < 3.0, 32, 33)
    with pytest.raises(MeasurementError, match="lower edge"):
        nearest_code_span(LEVELS, codes, 1.0)


def test_flicker_at_an_edge_leaves_the_edge_in_place():
    codes = quantizer(0.3)
    codes[17], codes[19] = 32, 31
    span = nearest_code_span(LEVELS, codes, 1.0)
    assert (span.lower_ua, span.upper_ua) == pytest.approx((0.3125, 2.3125))


def test_a_flickering_staircase_at_the_typical_corner():
    codes = np.array([31, 31, 31, 30, 31, 31, 31, 31, 31, 31, 31, 31, 31, 32, 32, 32, 31, 31, 31, 32, 32, 32, 32, 32, 32,
                      32, 32, 32, 32, 33, 32, 33, 32, 32, 33, 33, 33, 33, 33, 33, 33, 33, 33, 33, 33, 33, 33, 33, 34])
    span = nearest_code_span(LEVELS, codes, 1.0)
    assert span.code == 32
    assert (span.lower_ua, span.upper_ua) == pytest.approx((-0.0625, 1.9375))


def test_a_code_eight_high_on_the_plateau_moves_the_upper_edge_one_step():
    codes = quantizer(0.3)
    codes[22] += 8
    span = nearest_code_span(LEVELS, codes, 1.0)
    assert (span.code, span.lower_ua, span.upper_ua) == (32, pytest.approx(0.3125), pytest.approx(2.1875))


def test_unequal_steps_fail():
    levels = LEVELS.copy()
    levels[10] += 0.01
    with pytest.raises(MeasurementError):
        nearest_code_span(levels, quantizer(0.0), 1.0)


def test_unequal_lengths_fail():
    with pytest.raises(MeasurementError):
        nearest_code_span(LEVELS, quantizer(0.0)[:-1], 1.0)


# ----------------------------------------------------------------------------
# Transitions near the ends
# ----------------------------------------------------------------------------

TOP_LEVELS = staircase(47.5, 64.5, 0.25)
TOP_CODES  = list(range(57, 64))


def top_codes(edges_ua):
    """Codes of a quantizer that enters code k at edges_ua[k - 57], ideal elsewhere."""
    codes = np.clip(np.floor((TOP_LEVELS + 64.0) / 2.0).astype(int), 0, 63)
    for code, edge in zip(TOP_CODES, edges_ua):
        codes = np.where((TOP_LEVELS >= edge) & (codes < code), code, codes)
        codes = np.where((TOP_LEVELS < edge) & (codes >= code), code - 1, codes)
    return codes


def test_ideal_transitions_sit_on_their_places():
    ideal = 2.0 * np.array(TOP_CODES) - 64.0
    found = transitions(TOP_LEVELS, top_codes(ideal + 0.1), TOP_CODES)
    assert found == pytest.approx(ideal + 0.125, abs=1e-9)


@pytest.mark.parametrize("shift", [-1.1, 0.6])
def test_a_shifted_top_keeps_its_sign_and_size(shift):
    ideal = 2.0 * np.array(TOP_CODES) - 64.0
    found = transitions(TOP_LEVELS, top_codes(ideal + shift), TOP_CODES) - ideal
    assert found == pytest.approx(np.full(len(TOP_CODES), shift), abs=0.125)


def test_unequal_transitions_keep_their_order():
    ideal = 2.0 * np.array(TOP_CODES) - 64.0
    shifts = np.array([0.0, -0.5, 0.0, 0.0, 0.0, -1.25, 0.5])
    found = transitions(TOP_LEVELS, top_codes(ideal + shifts), TOP_CODES) - ideal
    assert found == pytest.approx(shifts, abs=0.125)
    assert found[5] < found[1] < found[0] < found[6]


def test_a_transition_outside_the_staircase_fails():
    codes = top_codes(2.0 * np.array(TOP_CODES) - 64.0)
    with pytest.raises(MeasurementError, match="code 63"):
        transitions(TOP_LEVELS[:-12], codes[:-12], TOP_CODES)
    with pytest.raises(MeasurementError, match="code 57"):
        transitions(TOP_LEVELS, np.maximum(codes, 57), TOP_CODES)


def test_a_garbled_edge_staircase_fails():
    with pytest.raises(MeasurementError):
        transitions(TOP_LEVELS, top_codes([50.0] * 7)[:-1], TOP_CODES)
    with pytest.raises(MeasurementError):
        transitions(TOP_LEVELS, top_codes([50.0] * 7).astype(float), TOP_CODES)


# ----------------------------------------------------------------------------
# Ripple spread
# ----------------------------------------------------------------------------

def test_spread_of_alternate_codes():
    max_dev, std = ripple_spread([31, 33] * 32, 32)
    assert (max_dev, std) == pytest.approx((1.0, 1.0))


def test_spread_takes_the_worst_side_in_either_order():
    assert ripple_spread([32] * 10 + [34, 31], 32)[0] == 2.0
    assert ripple_spread([32] * 10 + [31, 34], 32)[0] == 2.0
    assert ripple_spread([32] * 10 + [35, 30], 32)[0] == 3.0
    assert ripple_spread([32] * 10 + [30, 35], 32)[0] == 3.0


def test_spread_of_a_steady_offset():
    max_dev, std = ripple_spread([40] * 64, 32)
    assert (max_dev, std) == (8.0, 0.0)


def test_spread_of_no_codes_fails():
    with pytest.raises(MeasurementError):
        ripple_spread([], 32)


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def test_square_at_the_ripple_frequency_and_size():
    points = np.array(square_points(1.8, 0.05, 3.7e6, 1e-6, 3e-6, 1e-9))
    levels = points[1::2, 1]
    assert np.ptp(levels) == pytest.approx(0.05)
    assert levels[0] == pytest.approx(1.825)
    assert levels.mean() == pytest.approx(1.8, abs=0.03)
    assert np.diff(points[0::2, 0]) == pytest.approx(np.full(levels.size - 1, 0.5 / 3.7e6))
    assert points[0, 0] == pytest.approx(1e-6) and points[-1, 0] < 3e-6 + 1e-9


def test_steps_move_over_one_edge():
    points = np.array(step_points(0.0, [10e-9, 20e-9], [1.0, -1.0], 1e-9))
    assert points[:, 0] == pytest.approx([10e-9, 11e-9, 20e-9, 21e-9])
    assert list(points[:, 1]) == [0.0, 1.0, 1.0, -1.0]


def test_steps_closer_than_an_edge_fail():
    with pytest.raises(MeasurementError):
        step_points(0.0, [10e-9, 10.5e-9], [1.0, 2.0], 1e-9)


# ----------------------------------------------------------------------------
# Codes of samples
# ----------------------------------------------------------------------------

def record(periods, code_of_edge, mid_rail=None):
    """Logic clock and code bits on a 1 ns grid; edge n loads code_of_edge(n)."""
    time = np.arange(0.0, periods * 50e-9, 1e-9)
    edge = np.floor(time / 50e-9).astype(int)
    table = {"time": time, "v(clkl)": np.where(time % 50e-9 < 25e-9, VDD, 0.0), "v(valid)": np.full(time.size, VDD)}
    codes = np.array([code_of_edge(n) for n in edge])
    for shift in range(6):
        table[f"v(code{shift})"] = VDD * ((codes >> shift) & 1)
    if mid_rail is not None:
        table["v(code0)"][mid_rail] = VDD / 2
    return table


def test_a_code_is_read_three_edges_after_its_sample():
    table = record(20, lambda n: (5 * n) % 64)
    codes, valid = codes_of_samples(table, VDD, 50e-9 * np.array([2, 7]) + 24e-9)
    assert list(codes) == [25, 50]
    assert valid.all()


def test_a_record_that_ends_too_soon_fails():
    with pytest.raises(MeasurementError):
        codes_of_samples(record(10, lambda n: n), VDD, [7 * 50e-9 + 24e-9])


def test_a_bit_between_the_rails_fails():
    table = record(20, lambda n: 63, mid_rail=slice(0, None))
    with pytest.raises(MeasurementError):
        codes_of_samples(table, VDD, [2 * 50e-9 + 24e-9])


# ----------------------------------------------------------------------------
# Simulation logs
# ----------------------------------------------------------------------------

FINISHED = "No. of Data Rows : 100\nTotal analysis time (seconds) = 612.5\n"


def test_a_finished_log_gives_its_cpu_time(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: bench\n" + FINISHED)
    assert cpu_seconds(check_log(tmp_path / "run.log")) == 612.5


@pytest.mark.parametrize("line", [
    "$root/build/cosim/adc_digital.vvp: Unable to open input file.",
    "Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 19/0.",
    "Error: no such vector v(code5)",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-07",
    "Warning: singular matrix:  check node x1.net3",
])
def test_a_log_with_a_fault_fails(tmp_path, line):
    (tmp_path / "run.log").write_text(f"Circuit: bench\n{line}\n" + FINISHED)
    with pytest.raises(MeasurementError):
        check_log(tmp_path / "run.log")


def test_an_unfinished_log_fails(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: bench\nInitial Transient Solution\n")
    with pytest.raises(MeasurementError):
        check_log(tmp_path / "run.log")


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError):
        check_log(tmp_path / "run.log")


def test_the_bench_fails_without_its_environment(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT), "50"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "max_dev_lsb" not in done.stdout
