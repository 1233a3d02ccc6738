# ============================================================================
# test_conversion.py: codes and SNDR of converter records
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rawcurrent.conversion import (check_search_controls, code_centre, codes_after_edges, difference_sums,
                                   distinct_codes, edges_between, first_rise, first_search_period,
                                   forced_backend_codes, held_levels, ideal_code, last_valid, read_record,
                                   rising_edges, search_periods, search_trials, sine_amplitude, sndr_db, stage1_digits,
                                   staircase_pairs, staircase_record, steady_word, word, worst_code_error)
from rawcurrent.converter_run import measured
from rawcurrent.linearity import MeasurementError
from rawcurrent.startup import trim_search

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "calibration_trim.txt"
VDD   = 1.8


# ----------------------------------------------------------------------------
# SNDR
# ----------------------------------------------------------------------------

def test_sndr_of_two_tones_is_their_power_ratio():
    n = np.arange(64)
    record = 30 * np.sin(2 * np.pi * 3 * n / 64) + 3 * np.sin(2 * np.pi * 7 * n / 64) + 32
    assert sndr_db(record, 3) == pytest.approx(20.0, abs=1e-9)


def test_sndr_catches_a_factor_of_two_in_the_error():
    n = np.arange(64)
    signal = 30 * np.sin(2 * np.pi * 3 * n / 64)
    small = sndr_db(signal + 1.5 * np.cos(2 * np.pi * 11 * n / 64), 3)
    large = sndr_db(signal + 3.0 * np.cos(2 * np.pi * 11 * n / 64), 3)
    assert small - large == pytest.approx(6.0206, abs=1e-3)


def test_sndr_of_an_ideal_6_bit_quantizer():
    n = np.arange(64)
    codes = np.floor(31.999 * np.sin(2 * np.pi * 3 * n / 64 + 0.1) + 32)
    assert 35.0 < sndr_db(codes, 3) < 41.0


def test_sndr_does_not_depend_on_the_sign_of_the_record():
    n = np.arange(64)
    record = np.round(20 * np.sin(2 * np.pi * 3 * n / 64) + 32)
    assert sndr_db(record, 3) == pytest.approx(sndr_db(64 - record, 3))


def test_sine_amplitude_reads_the_signal_bin_alone():
    n = np.arange(64)
    record = 32 + 30.6 * np.sin(2 * np.pi * 3 * n / 64 + 0.4) + 3 * np.sin(2 * np.pi * 7 * n / 64)
    assert sine_amplitude(record, 3) == pytest.approx(30.6, abs=1e-9)
    assert sine_amplitude(record, 7) == pytest.approx(3.0, abs=1e-9)


def test_sine_amplitude_keeps_its_magnitude_when_inverted():
    n = np.arange(64)
    record = 15 * np.cos(2 * np.pi * 3 * n / 64)
    assert sine_amplitude(-record, 3) == pytest.approx(15.0, abs=1e-9)


def test_sine_amplitude_refuses_a_short_record():
    with pytest.raises(MeasurementError):
        sine_amplitude(np.zeros(4), 1)


def test_sndr_refuses_a_wrong_bin():
    with pytest.raises(MeasurementError):
        sndr_db(np.zeros(64), 40)


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

def test_word_reads_the_first_column_as_the_top_bit():
    high_first = word([[VDD], [0.0], [0.0]], VDD / 2)
    high_last = word([[0.0], [0.0], [VDD]], VDD / 2)
    assert (high_first[0], high_last[0]) == (4, 1)


def test_word_refuses_a_level_between_the_rails():
    with pytest.raises(MeasurementError):
        word([[0.9], [0.0]], VDD / 2)


def test_only_rising_edges_count():
    time = np.linspace(0, 99e-9, 991)
    clock = np.where((time % 50e-9) < 25e-9, VDD, 0.0)
    edges = rising_edges(time, clock, VDD / 2)
    assert np.allclose(edges, [50e-9], atol=0.2e-9)


def test_last_valid_needs_enough_valid_codes():
    with pytest.raises(MeasurementError):
        last_valid(np.arange(10), np.array([False] + [True] * 9), 10)
    assert list(last_valid(np.arange(10), np.array([False] + [True] * 9), 9)) == list(range(1, 10))


def write_record(path, codes):
    times, rows = [], []
    for period, code in enumerate(codes):
        for phase, clock in ((0.0, VDD), (24e-9, VDD), (25e-9, 0.0), (49e-9, 0.0)):
            bits = [VDD * ((code >> shift) & 1) for shift in range(5, -1, -1)]
            rows.append([period * 50e-9 + phase, clock, VDD, *bits])
    header = "time v(clkl) v(valid) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)"
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def test_codes_are_read_after_each_rising_edge(tmp_path):
    write_record(tmp_path / "record.data", [5, 40, 63, 0])
    table = read_record(tmp_path / "record.data")
    codes, valid = codes_after_edges(table, VDD, 10e-9)
    assert list(codes) == [40, 63, 0]
    assert valid.all()


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_record(tmp_path / "absent.data")


def test_a_garbled_record_fails(tmp_path):
    (tmp_path / "record.data").write_text("time v(clkl)\n0 1.8\nbroken line here\n")
    with pytest.raises(MeasurementError):
        read_record(tmp_path / "record.data")


# ----------------------------------------------------------------------------
# Staircase
# ----------------------------------------------------------------------------

def test_every_code_centre_gives_its_code():
    codes = np.arange(64)
    assert list(ideal_code(code_centre(codes))) == list(codes)


def test_code_centres_and_ideal_codes_have_the_right_scale_and_sign():
    assert (code_centre(0), code_centre(32), code_centre(63)) == (-63.0, 1.0, 63.0)
    assert (ideal_code(10.0), ideal_code(-10.0)) == (37, 27)
    assert (ideal_code(-80.0), ideal_code(80.0)) == (0, 63)


def staircase_levels(rest=5, tail=3, latency=3):
    levels = np.concatenate([np.zeros(rest), code_centre(np.arange(64)), np.full(tail, 63.0)])
    codes = np.full(levels.size, 32)
    window = codes[rest + latency:rest + latency + 64]
    window[:] = np.arange(window.size)
    return levels, codes, np.ones(levels.size, dtype=bool)


def test_each_level_is_paired_with_the_code_three_edges_later():
    ideal, returned = staircase_pairs(*staircase_levels(), 64)
    assert list(ideal) == list(range(64))
    assert list(returned) == list(range(64))
    assert worst_code_error(ideal, returned) == 0
    assert distinct_codes(returned) == 64


def test_a_record_one_code_short_fails():
    with pytest.raises(MeasurementError):
        staircase_pairs(*staircase_levels(tail=2), 64)


def test_an_invalid_code_on_the_staircase_fails():
    levels, codes, valid = staircase_levels()
    valid[5 + 3 + 40] = False
    with pytest.raises(MeasurementError):
        staircase_pairs(levels, codes, valid, 64)


def test_a_level_off_its_code_centre_fails():
    levels, codes, valid = staircase_levels()
    levels[5 + 7] += 0.5
    with pytest.raises(MeasurementError):
        staircase_pairs(levels, codes, valid, 64)


def test_an_input_that_never_leaves_rest_fails():
    with pytest.raises(MeasurementError):
        staircase_pairs(np.zeros(80), np.full(80, 32), np.ones(80, dtype=bool), 64)


def test_worst_code_error_takes_the_larger_magnitude_in_either_order():
    assert worst_code_error([10, 20], [12, 19]) == 2
    assert worst_code_error([10, 20], [11, 22]) == 2
    assert worst_code_error([10, 20], [8, 21]) == 2
    assert worst_code_error([10, 20], [11, 18]) == 2


def test_distinct_codes_counts_each_code_once():
    assert distinct_codes([0, 1, 1, 2, 2, 2]) == 3


def test_held_levels_refuses_an_input_moving_near_the_sampling_instant():
    time = np.array([0.0, 100e-9, 101e-9, 200e-9])
    stimulus = np.array([0.0, 0.0, 5.0, 5.0])
    assert list(held_levels(time, stimulus, [50e-9, 150e-9], 10e-9)) == [0.0, 5.0]
    with pytest.raises(MeasurementError):
        held_levels(time, stimulus, [95e-9], 10e-9)


# ----------------------------------------------------------------------------
# Calibration read-back
# ----------------------------------------------------------------------------

def test_cycles_count_the_edges_after_release_up_to_cal_done():
    edges = 50e-9 * np.arange(1, 120) + 0.3e-9
    release = edges[1] + 10e-9
    done = edges[1 + 97] + 0.4e-9
    assert edges_between(edges, release, done) == 97
    assert first_search_period(edges, release) == 3


def test_cal_done_that_never_rises_after_release_fails():
    time = np.linspace(0, 1e-6, 1001)
    done = np.where(time < 50e-9, VDD, 0.0)
    done[0] = 0.0
    with pytest.raises(MeasurementError):
        first_rise(time, done, VDD / 2, after=100e-9, what="cal_done")
    assert first_rise(time, done, VDD / 2) < 1e-9


def test_stage1_digits_follow_the_logic():
    assert list(stage1_digits([0b00, 0b01, 0b10, 0b11])) == [0, 1, 2, 2]


def search_backend(differences, odd=4):
    """Back-end codes with the given d1 = 0 minus d1 = +1 difference in every pair of a bit."""
    backend = np.full((5, 16), odd)
    for bit, difference in enumerate(differences):
        backend[bit, 0::2] = odd + difference
    return backend


def search_codes(backend, first=4, size=105):
    """Codes and captured stage-1 digits of a record whose forced conversions carry backend."""
    digits = np.ones(size, dtype=int)
    codes = np.zeros(size, dtype=int)
    periods = search_periods(first)
    digits[periods + 1] = 1 + periods % 2
    codes[periods + 3] = 16 * digits[periods + 1] + backend
    return codes, digits


def test_sums_are_read_back_from_codes_and_stage1_digits():
    backend = search_backend([16, 17, 18, 15, 14])
    codes, digits = search_codes(backend)
    assert list(forced_backend_codes(codes, digits, 4).ravel()) == list(backend.ravel())
    assert list(difference_sums(backend)) == [128, 136, 144, 120, 112]


def test_a_code_below_its_stage1_digit_fails():
    codes, digits = search_codes(search_backend([16] * 5))
    codes[search_periods(4)[2, 5] + 3] = 10
    with pytest.raises(MeasurementError):
        forced_backend_codes(codes, digits, 4)


def test_a_record_that_ends_inside_the_search_fails():
    codes, digits = search_codes(search_backend([16] * 5))
    with pytest.raises(MeasurementError):
        forced_backend_codes(codes[:90], digits[:90], 4)


def test_search_replay_clears_a_bit_only_above_the_target():
    assert search_trials([130, 128, 127, 129, 128]) == ([16, 8, 12, 14, 13], 13)


def test_search_replay_matches_the_logic_cases():
    rows = [line.split() for line in CASES.read_text().splitlines() if line and not line.startswith("#")]
    assert rows
    for row in rows:
        assert search_trials([int(value) for value in row[-5:]])[1] == int(row[-6])


def test_controls_off_the_schedule_fail():
    first = 4
    periods = np.arange(first + 5 * 19 + 6)
    position = np.clip(periods - first, 0, None) % 19
    trials = [16, 8, 12, 14, 13]
    force_en = np.ones(periods.size, dtype=int)
    force_hi = position % 2
    cal_k = (position // 2) % 8
    trims = np.array([trials[min(max(p - first, 0) // 19, 4)] for p in periods])
    check_search_controls(first, force_en, force_hi, cal_k, trims, trials)

    force_hi[search_periods(first)[3, 6]] = 1
    with pytest.raises(MeasurementError):
        check_search_controls(first, force_en, force_hi, cal_k, trims, trials)


def test_a_comparator_moving_at_the_edge_fails():
    time = np.linspace(0, 200e-9, 2001)
    table = {"time": time, "a": np.where(time < 100.5e-9, 0.0, VDD)}
    assert list(steady_word(table, ["a"], [50e-9, 150e-9], 2e-9, VDD)) == [0, 1]
    with pytest.raises(MeasurementError):
        steady_word(table, ["a"], [100e-9], 2e-9, VDD)


# ----------------------------------------------------------------------------
# Bench scripts
# ----------------------------------------------------------------------------

PERIOD = 50e-9
NODES  = ["v(clkl)", "v(rst_n)", "v(done)", "v(valid)", "v(code5)", "v(code4)", "v(code3)", "v(code2)",
          "v(code1)", "v(code0)", "v(s1a)", "v(s1b)", "v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)",
          "v(force_en)", "v(force_hi)", "v(k2)", "v(k1)", "v(k0)", "v(stair)"]


def bits(values, width):
    values = np.asarray(values, dtype=int)
    return [VDD * ((values >> shift) & 1) for shift in range(width - 1, -1, -1)]


def write_converter_record(path, edges, logic, captured, release, stair=None):
    """A record on a 0.5 ns grid with logic clock edge k at (k + 1) x 50 ns.

    logic holds one value per edge of each logic output, set 1 ns after the
    edge. captured[k] is the comparator word that edge k takes, which the
    comparators hold from 28 ns after the previous edge.
    """
    time = np.arange(0.0, (edges + 1) * PERIOD, 0.5e-9)
    after_edge = np.clip(np.floor((time - PERIOD - 1e-9) / PERIOD).astype(int), 0, edges - 1)
    decided = np.clip(np.floor((time - 28e-9) / PERIOD).astype(int), 0, edges - 1)
    columns = {
        "v(clkl)":  np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0) * (time >= PERIOD),
        "v(rst_n)": np.where(time > release, VDD, 0.0),
        "v(stair)": np.zeros(time.size) if stair is None else np.interp(time, *stair),
    }
    for name, values in logic.items():
        columns[name] = np.asarray(values, dtype=float)[after_edge]
    columns["v(s1a)"], columns["v(s1b)"] = (level[decided] for level in bits(captured, 2))

    header = "time " + " ".join(NODES)
    rows = np.column_stack([time] + [columns[name] for name in NODES])
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def logic_outputs(codes, valid, trims, done, force_en, force_hi, cal_k):
    names = [f"v(code{bit})" for bit in range(5, -1, -1)]
    outputs = dict(zip(names, bits(codes, 6)))
    outputs.update(zip([f"v(t{bit})" for bit in range(4, -1, -1)], bits(trims, 5)))
    outputs.update(zip(["v(k2)", "v(k1)", "v(k0)"], bits(cal_k, 3)))
    outputs.update({"v(valid)": VDD * np.asarray(valid), "v(done)": VDD * np.asarray(done),
                    "v(force_en)": VDD * np.asarray(force_en), "v(force_hi)": VDD * np.asarray(force_hi)})
    return outputs


def run_script(name, folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / name), str(folder)],
                          capture_output=True, text=True, env={"SIGNOFF_VDD": str(VDD)})


def test_staircase_record_reads_a_clean_staircase(tmp_path):
    edges, first = 80, 8
    codes = np.full(edges, 32)
    codes[first + 3:first + 3 + 64] = np.arange(64)
    codes[first + 3 + 20] = 22
    valid = np.ones(edges, dtype=int)
    starts = PERIOD * (np.arange(64) + first + 1) - 12.5e-9
    centres = code_centre(np.arange(64))
    before = np.concatenate([[0.0], centres[:-1]])
    stair = (np.concatenate([[0.0], np.repeat(starts, 2) + np.tile([0.0, 1e-9], 64), [1e-5]]),
             np.concatenate([[0.0], np.column_stack([before, centres]).ravel(), [63.0]]))
    outputs = logic_outputs(codes, valid, np.full(edges, 19), np.ones(edges), np.zeros(edges),
                            np.zeros(edges), np.zeros(edges))
    write_converter_record(tmp_path / "staircase.data", edges, outputs, np.zeros(edges), 0.0, stair)

    ideal, returned, trim = staircase_record(tmp_path / "staircase.data", VDD, 64)
    assert worst_code_error(ideal, returned) == 2
    assert distinct_codes(returned) == 63
    assert trim == 19


def test_calibration_script_reads_cycles_and_sums(tmp_path):
    edges, first = 110, 4
    trials = [16, 8, 12, 14, 13]
    period = np.arange(edges)
    position = np.clip(period - first, 0, None) % 19
    done = period >= first + 95
    trims = np.array([13 if finished else trials[min(max(p - first, 0) // 19, 4)]
                      for p, finished in zip(period, done)])

    backend = search_backend([17, 15, 16, 17, 15])
    codes, digits = search_codes(backend, first, edges)
    outputs = logic_outputs(codes, np.zeros(edges), trims, done, ~done, (position % 2) * ~done,
                            (position // 2) % 8 * ~done)
    captured = np.where(digits == 2, 0b11, np.where(digits == 1, 0b01, 0b00))
    write_converter_record(tmp_path / "calibration.data", edges, outputs, captured, PERIOD * 3 + 10e-9)

    result = run_script("calibration.py", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "cycles = 97" in lines
    assert "trim_code = 13" in lines
    assert [line for line in lines if line.startswith("sum")] == [
        "sum4 = 136", "sum4_distance = 8", "sum3 = 120", "sum3_distance = 8", "sum2 = 128",
        "sum2_distance = 0", "sum1 = 136", "sum1_distance = 8", "sum0 = 120", "sum0_distance = 8"]


def test_calibration_script_fails_on_a_missing_record(tmp_path):
    assert run_script("calibration.py", tmp_path).returncode != 0


def test_calibration_script_fails_on_a_garbled_record(tmp_path):
    (tmp_path / "calibration.data").write_text("time v(clkl)\n0 1.8\nbroken line here\n")
    assert run_script("calibration.py", tmp_path).returncode != 0


def test_staircase_record_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasurementError):
        staircase_record(tmp_path / "staircase.data", VDD, 64)
    (tmp_path / "staircase.data").write_text("time v(clkl)\n0 1.8\nbroken line here\n")
    with pytest.raises(MeasurementError):
        staircase_record(tmp_path / "staircase.data", VDD, 64)


def test_trim_search_needs_cal_done(tmp_path):
    edges = 110
    period = np.arange(edges)
    outputs = logic_outputs(np.zeros(edges), np.zeros(edges), 16 - (period % 7), np.zeros(edges, dtype=bool),
                            np.ones(edges, dtype=bool), np.zeros(edges), np.zeros(edges))
    write_converter_record(tmp_path / "calibration.data", edges, outputs, np.zeros(edges, dtype=int),
                           PERIOD * 4 + 10e-9)
    table = read_record(tmp_path / "calibration.data", NODES)
    with pytest.raises(MeasurementError, match="cal_done"):
        trim_search(table, VDD)


def test_a_measure_is_read_from_its_log_line():
    log = "supply_a            =  -4.57917e-03 from=  1.00000e-06 to=  4.20000e-06\npower_mw            =  8.24250e+00\n"
    assert measured(log, "power_mw") == pytest.approx(8.2425)
    assert measured(log, "supply_a") == pytest.approx(-4.57917e-3)


@pytest.mark.parametrize("log", ["supply_a = -4.6e-03\n", "power_mw = 8.2\npower_mw = 8.3\n", "power_mw = failed\n"])
def test_a_measure_fails_without_exactly_one_readable_value(log):
    with pytest.raises(MeasurementError):
        measured(log, "power_mw")
