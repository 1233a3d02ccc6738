# ============================================================================
# test_prediction.py: block-simulation prediction on synthetic records
# ============================================================================

import math
import subprocess

import numpy as np
import pytest

import rawcurrent.prediction as prediction
from rawcurrent.calibration import predict_trim
from rawcurrent.linearity import MeasurementError
from rawcurrent.prediction import (Backend, Window, bracket_span, decode_backend, inside, interleave, jump_error_pct,
                                   measure_backend, parse_residue_table, staircase, transition_span,
                                   window_from_points)

VDD = 1.8
STEP = 0.1e-9


def ideal_code(x2, lsb=4.0):
    return min(31, max(0, math.floor((x2 + 64.0) / lsb)))


# ----------------------------------------------------------------------------
# Jump error
# ----------------------------------------------------------------------------

def test_jump_error_is_the_worst_relative_miss():
    assert jump_error_pct([63.0, 62.5], 62.5) == pytest.approx(0.8)
    assert jump_error_pct([62.5, 63.0], 62.5) == pytest.approx(0.8)
    assert jump_error_pct([61.25, 62.5], 62.5) == pytest.approx(2.0)


def test_jump_error_against_the_whole_span_is_far_off():
    # a jump compared with the span rather than half of it misses by 50 %
    assert jump_error_pct([62.5, 62.5], 125.0) == pytest.approx(50.0)


@pytest.mark.parametrize("jumps, half", [([], 62.5), ([np.nan, 62.0], 62.5), ([62.0], 0.0), ([62.0], -62.0)])
def test_jump_error_refuses_bad_input(jumps, half):
    with pytest.raises(MeasurementError):
        jump_error_pct(jumps, half)


# ----------------------------------------------------------------------------
# Back-end windows
# ----------------------------------------------------------------------------

def window_points(low, high, step, lsb=4.0):
    currents = list(np.arange(low, high + step / 2, step))
    return currents, [ideal_code(x, lsb) for x in currents]


def test_window_finds_transitions_to_half_a_step():
    currents, codes = window_points(-34.05, -25.05, 0.1)
    window = window_from_points(currents, codes, 0.15)
    assert window.code == 7
    found = dict(window.transitions)
    assert set(found) == {8, 9}
    assert found[8] == pytest.approx(-32.0, abs=0.05)
    assert found[9] == pytest.approx(-28.0, abs=0.05)


def test_window_order_of_points_does_not_matter():
    currents, codes = window_points(28.05, 37.05, 0.1)
    forward = window_from_points(currents, codes, 0.15)
    backward = window_from_points(currents[::-1], codes[::-1], 0.15)
    assert forward == backward


def test_window_refuses_a_coarse_bracket():
    currents, codes = window_points(-34.5, -25.5, 1.0)
    with pytest.raises(MeasurementError):
        window_from_points(currents, codes, 0.15)


def test_window_refuses_codes_outside_its_ends():
    with pytest.raises(MeasurementError):
        window_from_points([-33.0, -32.5, -32.0], [7, 9, 8], 0.15)


def test_window_accepts_a_small_overlap_and_refuses_a_large_one():
    window = window_from_points([-32.1, -32.05, -32.0, -31.95], [7, 8, 7, 8], 0.15)
    assert dict(window.transitions)[8] == pytest.approx(-32.025)
    with pytest.raises(MeasurementError):
        window_from_points([-32.4, -32.3, -32.1, -32.0], [7, 8, 7, 8], 0.15)


def ideal_backend(gain=1.0):
    windows = []
    for low, high in ((-63.45, -56.55), (-34.05, -25.05), (28.05, 37.05), (56.55, 63.45)):
        currents, codes = window_points(low, high, 0.1, 4.0 * gain)
        windows.append(window_from_points(currents, codes, 0.15))
    return Backend(tuple(windows))


def test_span_is_the_end_transitions_times_32_over_30():
    backend = ideal_backend()
    assert backend.first == pytest.approx(-60.0, abs=0.05)
    assert backend.last == pytest.approx(60.0, abs=0.05)
    assert backend.span == pytest.approx(128.0, abs=0.1)
    assert ideal_backend(0.98).span == pytest.approx(0.98 * 128.0, abs=0.1)


def test_backend_code_inside_windows_only():
    backend = ideal_backend()
    assert backend.code(-30.0) == 8
    assert backend.code(34.0) == 24
    assert backend.code(backend.transition(24)) == 23
    for outside in (-40.0, 0.0, 40.0, 70.0):
        with pytest.raises(MeasurementError):
            backend.code(outside)


def test_missing_transition_is_refused():
    backend = Backend((Window(-33.0, -25.0, 7, ((8, -32.0), (9, -28.0))),))
    with pytest.raises(MeasurementError):
        backend.span


# ----------------------------------------------------------------------------
# Back-end record
# ----------------------------------------------------------------------------

def square(time, start, high_from, high_to):
    phase = np.mod(time - start, prediction.PERIOD)
    return np.where((time >= start) & (phase >= high_from) & (phase < high_to), VDD, 0.0)


def held_between(time, starts, values):
    """A level that takes values[j] from starts[j] to starts[j + 1]."""
    index = np.searchsorted(starts, time, side="right") - 1
    result = np.where(index >= 0, np.asarray(values)[np.clip(index, 0, len(values) - 1)], values[0])
    return result.astype(float)


def synthetic_record(codes, currents, start=100e-9):
    """Converter timing: clkl high in the first half, ph2 falls 0.2 ns before clkl rises."""
    count = len(codes)
    period = prediction.PERIOD
    time = np.arange(0.0, start + (count + 1) * period + 5e-9, STEP)
    record = {"time": time, "v(clkl)": square(time, start, 0.0, period / 2)}
    record["v(ph2)"] = square(time, start - 0.2e-9 - period / 2, 0.0, period / 2)

    rising = start + period * np.arange(count + 3)
    digits = []
    for code in codes:
        d2, rest = min(code // 8, 2), code - 8 * min(code // 8, 2)
        d3, rest = min(rest // 4, 2), rest - 4 * min(rest // 4, 2)
        d4, flash = min(rest // 2, 2), rest - 2 * min(rest // 2, 2)
        digits.append((d2, d3, d4, flash))

    # each stage's outputs change 3 ns after the edge that follows its sample
    def outputs(position, delay):
        return [held_between(time, rising[:count] + delay, [digit[position] >= level for digit in digits]) * VDD
                for level in (2, 1)]

    record["v(s2a)"], record["v(s2b)"] = outputs(0, 3e-9)
    record["v(s3a)"], record["v(s3b)"] = outputs(1, period / 2 + 3e-9)
    record["v(s4a)"], record["v(s4b)"] = outputs(2, period + 3e-9)
    for number in range(3):
        record[f"v(f{number + 1})"] = held_between(
            time, rising[:count] + 1.5 * period + 3e-9, [digit[3] > number for digit in digits]) * VDD
    record["input_ua"] = held_between(time, rising[:count] - period + 10e-9, currents)
    return record


def test_decode_reads_each_sample_with_its_own_digits():
    codes = [3, 30, 17, 8, 24, 0, 31, 12]
    currents = [-50.0, 57.0, 5.5, -31.0, 33.0, -63.0, 62.0, -15.0]
    found_currents, found_codes = decode_backend(synthetic_record(codes, currents), VDD)
    assert list(found_codes) == codes[:len(found_codes)]
    assert len(found_codes) == len(codes)
    assert np.allclose(found_currents, currents)


def test_decode_refuses_a_level_between_the_rails():
    record = synthetic_record([3, 30, 17, 8], [-50.0, 57.0, 5.5, -31.0])
    record["v(s3a)"] = np.full_like(record["time"], VDD / 2)
    with pytest.raises(MeasurementError):
        decode_backend(record, VDD)


def test_staircase_holds_each_level_over_its_sample():
    levels = [-33.5, 28.5, -32.5, 29.5]
    points, stop = staircase(levels)
    times, values = zip(*points)
    instants = (prediction.CLOCK_START + (prediction.FLUSH_PERIODS + np.arange(len(levels))) * prediction.PERIOD
                - prediction.SAMPLE_LEAD)
    assert list(np.interp(instants, times, values)) == levels
    assert stop > prediction.CLOCK_START + (prediction.FLUSH_PERIODS + len(levels) + 1) * prediction.PERIOD
    with pytest.raises(MeasurementError):
        staircase([])


def test_interleave_alternates_and_repeats_the_shorter_list():
    assert interleave([1, 2, 3], ["a"]) == [1, "a", 2, "a", 3, "a"]
    assert interleave([], [5]) == [5]


# ----------------------------------------------------------------------------
# Residue table record
# ----------------------------------------------------------------------------

def write_table_record(path, values, drift=0.0):
    ends = prediction.TABLE_START + prediction.TABLE_DWELL * (np.arange(len(values)) + 1)
    rows = [(0.0, values[0])]
    for end, value in zip(ends, values):
        rows += [(end - prediction.TABLE_DWELL + 0.5e-9, value + drift), (end - 0.5e-9, value)]
    path.write_text("time residue_ua\n" + "\n".join(f"{t:.6e} {v:.9e}" for t, v in rows) + "\n")
    return ends


def test_table_is_read_in_point_then_trim_order(tmp_path):
    count = prediction.TABLE_POINTS * prediction.TRIM_CODES
    values = np.arange(count, dtype=float) / 8.0
    ends = write_table_record(tmp_path / "table.data", values)
    table = parse_residue_table(tmp_path / "table.data", ends)
    assert table.residue[3, 1, 5] == values[(2 * 3 + 1) * 32 + 5]
    assert table.jumps[prediction.LOW_DM1, 7] == values[18 * 32 + 7]
    assert table.jump_high(7) == values[16 * 32 + 7] - values[17 * 32 + 7]
    assert table.jump_low(7) == values[18 * 32 + 7] - values[19 * 32 + 7]


def test_table_refuses_an_unsettled_record(tmp_path):
    values = np.zeros(prediction.TABLE_POINTS * prediction.TRIM_CODES)
    ends = write_table_record(tmp_path / "table.data", values, drift=0.05)
    with pytest.raises(MeasurementError):
        parse_residue_table(tmp_path / "table.data", ends)


def test_table_refuses_a_missing_or_short_record(tmp_path):
    with pytest.raises(MeasurementError):
        parse_residue_table(tmp_path / "absent.data", np.ones(640))
    ends = write_table_record(tmp_path / "table.data", np.zeros(100))
    with pytest.raises(MeasurementError):
        parse_residue_table(tmp_path / "table.data", ends)


def test_schedule_reads_every_trim_of_every_point_once():
    schedule = prediction.table_schedule()
    read = [(row["fhi"], row["level"], trim) for row, trim, flag in schedule if flag]
    assert len(read) == prediction.TABLE_POINTS * prediction.TRIM_CODES
    assert len(schedule) == prediction.TABLE_POINTS * (prediction.TRIM_CODES + prediction.TABLE_LEAD)
    assert read[33] == (1, 0.0, 1)


# ----------------------------------------------------------------------------
# Clocked residue table
# ----------------------------------------------------------------------------

def search_paths():
    """Every trial sequence of the five-bit search, one per pattern of kept and cleared bits."""
    for pattern in range(32):
        trim, trials = 0, []
        for bit in reversed(range(5)):
            trial = trim | (1 << bit)
            trials.append(trial)
            trim = trial if (pattern >> bit) & 1 else trial & ~(1 << bit)
        yield trials


def test_predecessor_is_the_trial_before_in_every_search():
    for trials in search_paths():
        assert prediction.predecessor(trials[0]) == 16
        for before, trial in zip(trials, trials[1:]):
            assert prediction.predecessor(trial) == before


@pytest.mark.parametrize("trim", [-1, 32])
def test_predecessor_refuses_a_trim_outside_the_range(trim):
    with pytest.raises(MeasurementError):
        prediction.predecessor(trim)


def test_clocked_schedule_leads_each_trim_with_its_predecessor():
    schedule = prediction.clocked_schedule()
    per_trim = len(prediction.LATER_LEAD) + 16
    assert len(schedule) == per_trim * len(prediction.CLOCKED_TRIMS)
    for index, trim in enumerate(prediction.CLOCKED_TRIMS):
        block = schedule[index * per_trim:(index + 1) * per_trim]
        assert [held for _, held, read in block if not read] == [prediction.predecessor(trim)] * len(prediction.LATER_LEAD)
        read = [(row["k0"] + 2 * row["k1"] + 4 * row["k2"], row["fhi"], held) for row, held, flag in block if flag]
        assert read == [(k, digit, trim) for k in range(8) for digit in range(2)]


def write_clocked_record(path, values, fall_after=50.8e-9, skip=None):
    """ph2 falls fall_after each read period's start; the residue holds values[i] before it."""
    periods = prediction.CLOCK_START + prediction.PERIOD * np.arange(len(values))
    rows = []
    for number, (start, value) in enumerate(zip(periods, values)):
        fall = start + fall_after
        high = 0.0 if number == skip else VDD
        rows += [(start + 30e-9, high, value), (fall - 0.1e-9, high, value), (fall + 0.1e-9, 0.0, value + 5.0)]
    path.write_text("time v(ph2) residue_ua\n" + "\n".join(f"{t:.6e} {p:.4f} {v:.9e}" for t, p, v in rows) + "\n")
    return periods


def test_clocked_table_is_read_before_each_fall_in_trim_then_point_order(tmp_path):
    count = 16 * len(prediction.CLOCKED_TRIMS)
    values = np.arange(count, dtype=float) - 7.5
    periods = write_clocked_record(tmp_path / "clocked.data", values)
    table = prediction.parse_clocked_table(tmp_path / "clocked.data", periods, VDD)
    assert table.shape == (8, 2, len(prediction.CLOCKED_TRIMS))
    assert table[3, 1, 2] == pytest.approx(values[2 * 16 + 2 * 3 + 1])
    assert table[0, 0, 1] == pytest.approx(values[16])


def test_clocked_table_refuses_a_missing_fall_or_record(tmp_path):
    values = np.zeros(16 * len(prediction.CLOCKED_TRIMS))
    periods = write_clocked_record(tmp_path / "clocked.data", values, skip=5)
    with pytest.raises(MeasurementError):
        prediction.parse_clocked_table(tmp_path / "clocked.data", periods, VDD)
    with pytest.raises(MeasurementError):
        prediction.parse_clocked_table(tmp_path / "absent.data", periods, VDD)
    periods = write_clocked_record(tmp_path / "short.data", values[:20])
    with pytest.raises(MeasurementError):
        prediction.parse_clocked_table(tmp_path / "short.data", periods, VDD)


def test_search_levels_follow_the_converter_order_after_the_lead():
    residue = np.arange(8 * 2 * 32, dtype=float).reshape(8, 2, 32)
    first = prediction.search_levels(residue, 16)
    assert first[:3] == [residue[0, 0, 16]] * 3
    later = prediction.search_levels(residue, 20)
    assert later[:3] == [residue[0, 0, 24], residue[0, 1, 24], residue[1, 0, 24]]
    assert later[3:] == [residue[k, digit, 20] for k in range(8) for digit in range(2)]


def test_bit_sum_takes_d1_zero_less_d1_plus_one():
    codes = [24, 8] * 8
    assert prediction.bit_sum(codes) == 128
    codes[1] = 7
    assert prediction.bit_sum(codes) == 129
    codes[0] = 23
    assert prediction.bit_sum(codes) == 128
    with pytest.raises(MeasurementError):
        prediction.bit_sum(codes[:15])


def test_replay_search_runs_each_bit_on_its_own_levels(monkeypatch):
    table = standin_table(0.013)
    names = []

    def backend(run, name, levels):
        names.append((name, len(levels)))
        return standin_backend(run, name, levels)

    monkeypatch.setattr(prediction, "simulate_backend", backend)
    found, forced, seconds = prediction.replay_search(None, table.residue)
    assert names == [(f"search_bit{bit}", 19) for bit in range(4, -1, -1)]
    assert found == predict_trim(lambda x2: ideal_code(0.995 * x2), table.residue)
    assert len(forced) == 5 and seconds == 5.0


def test_held_residue_moves_the_settled_table_by_the_interpolated_shift():
    settled = np.zeros((8, 2, 32))
    settled[:, 1, :] = -32.0
    clocked = settled[:, :, list(prediction.CLOCKED_TRIMS)].copy()
    clocked[:, 0, :] += [0.02, 0.04, 0.10]
    clocked[:, 1, :] -= [0.02, 0.04, 0.10]
    moved = prediction.held_residue(settled, clocked)
    assert moved[2, 0, 0] == pytest.approx(0.02)
    assert moved[2, 0, 8] == pytest.approx(0.03)
    assert moved[2, 0, 31] == pytest.approx(0.10)
    assert moved[5, 1, 8] == pytest.approx(-32.03)
    # a period read off by one lands on the other digit, 32 uA away
    clocked[4, 1, 1] += 32.0
    with pytest.raises(MeasurementError):
        prediction.held_residue(settled, clocked)
    with pytest.raises(MeasurementError):
        prediction.held_residue(settled, clocked[:, :, :2])


# ----------------------------------------------------------------------------
# Runs and inputs
# ----------------------------------------------------------------------------

def corner_files(tmp_path, header="* corner\n.param vdd=1.8\n"):
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text("* cells\n")
    return tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice"


def test_setup_reads_vdd_and_refuses_missing_files(tmp_path):
    folder, header, netlist = corner_files(tmp_path)
    assert prediction.setup(folder, header, netlist).vdd == 1.8
    with pytest.raises(MeasurementError):
        prediction.setup(folder, tmp_path / "absent.spice", netlist)
    folder, header, netlist = corner_files(tmp_path, "* corner\n.temp 27\n")
    with pytest.raises(MeasurementError):
        prediction.setup(folder, header, netlist)


def test_render_refuses_an_unfilled_placeholder():
    with pytest.raises(MeasurementError):
        prediction.render("backend.sp", header="h", netlist="n")


def fake_ngspice(monkeypatch, text, status=0):
    def run(command, cwd, stdout, stderr, check):
        stdout.write(text)
        return subprocess.CompletedProcess(command, status)
    monkeypatch.setattr(subprocess, "run", run)


def test_run_deck_reports_cpu_time(tmp_path, monkeypatch):
    run = prediction.setup(*corner_files(tmp_path))
    fake_ngspice(monkeypatch, "Total analysis time (seconds) = 12.500 \n")
    assert prediction.run_deck(run, "deck", "* deck\n") == 12.5


@pytest.mark.parametrize("text, status", [
    ("Error: no such vector input_ua\nTotal analysis time (seconds) = 1.0\n", 0),
    ("doAnalyses: TRAN:  Timestep too small\nTotal analysis time (seconds) = 1.0\n", 0),
    ("Total analysis time (seconds) = 1.0\n", 1),
    ("no report\n", 0),
])
def test_run_deck_fails_on_any_error(tmp_path, monkeypatch, text, status):
    run = prediction.setup(*corner_files(tmp_path))
    fake_ngspice(monkeypatch, text, status)
    with pytest.raises(MeasurementError):
        prediction.run_deck(run, "deck", "* deck\n")


# ----------------------------------------------------------------------------
# Whole prediction on stand-in blocks
# ----------------------------------------------------------------------------

def standin_table(gain_error):
    residue = np.empty((8, 2, 32))
    jumps = np.empty((4, 32))
    for trim in range(32):
        gain = 2.0 * (1.0 + (trim - 16) * 0.0025 + gain_error)
        for k in range(8):
            x1 = 15.15 + 0.32 * k
            residue[k, 0, trim] = gain * x1
            residue[k, 1, trim] = gain * (x1 - 32.0)
        jumps[:, trim] = gain * np.array([16.0, 16.0 - 32.0, -16.0 + 32.0, -16.0])
    return prediction.ResidueTable(residue, jumps)


def standin_backend(run, name, levels):
    currents = 0.995 * np.asarray(levels, dtype=float)
    return currents, np.array([ideal_code(x) for x in currents]), 1.0


# At +1.3 % a d1 = +1 point lies within the bracket of a transition and the
# measured back end ends one trim step lower, so +1.5 % is used.
@pytest.mark.parametrize("gain_error", [-0.02, 0.0, 0.015])
def test_prediction_matches_the_replay_on_ideal_blocks(tmp_path, monkeypatch, gain_error):
    table = standin_table(gain_error)
    monkeypatch.setattr(prediction, "residue_tables", lambda run: (table, 2.0))
    monkeypatch.setattr(prediction, "simulate_backend", standin_backend)
    result = prediction.predict(*corner_files(tmp_path))

    # the search is replayed on the stand-in back end's own codes
    expected = predict_trim(lambda x2: ideal_code(0.995 * x2), table.residue)
    assert result.trim == expected.trim
    assert result.trials == expected.trials
    assert result.sums == expected.sums
    assert [prediction.bit_sum(codes) for codes in result.forced] == list(expected.sums)
    # each end transition is found to half a fine step, 0.05 uA
    assert result.backend.span == pytest.approx(128.0, abs=0.15)
    assert result.cpu_seconds == 2.0 + len(prediction.PASSES) + 5
    # the search ends within one count of 128 (0.78 %) and one trim step (0.25 %)
    half = result.backend.span / 2
    assert jump_error_pct([table.jump_high(result.trim), table.jump_low(result.trim)], half) < 1.05


def test_prediction_fails_when_the_back_end_misses_its_end_codes(tmp_path, monkeypatch):
    def offset_backend(run, name, levels):
        currents = np.asarray(levels, dtype=float)
        return currents, np.array([ideal_code(x + 20.0) for x in currents]), 1.0

    monkeypatch.setattr(prediction, "residue_tables", lambda run: (standin_table(0.0), 2.0))
    monkeypatch.setattr(prediction, "simulate_backend", offset_backend)
    with pytest.raises(MeasurementError):
        prediction.predict(*corner_files(tmp_path))



def test_prediction_without_ends_gives_the_same_trim_on_fewer_levels(tmp_path, monkeypatch):
    table = standin_table(0.013)
    counted = {True: 0, False: 0}

    def counting_backend(ends):
        def simulate(run, name, levels):
            counted[ends] += len(levels)
            return standin_backend(run, name, levels)
        return simulate

    monkeypatch.setattr(prediction, "residue_tables", lambda run: (table, 2.0))
    results = {}
    for ends in (True, False):
        monkeypatch.setattr(prediction, "simulate_backend", counting_backend(ends))
        folder = tmp_path / str(ends)
        folder.mkdir()
        results[ends] = prediction.predict(*corner_files(folder), ends=ends)

    assert results[False].trim == results[True].trim
    assert results[False].sums == results[True].sums
    assert counted[False] < counted[True] - 30
    # without the end windows the span is not known, and asking for it fails
    with pytest.raises(MeasurementError):
        results[False].backend.span


# ----------------------------------------------------------------------------
# Parts of a window that are refined
# ----------------------------------------------------------------------------

def test_bracket_span_takes_the_points_nearest_outside_the_residues():
    levels = [27.5, 28.5, 29.5, 30.5, 31.5, 32.5, 33.5]
    currents = [level * 0.99 for level in levels]
    # residues from 29.0 to 31.3 uA: 29.5 reads 29.205 and 31.5 reads 31.185 uA,
    # so the points outside them are 28.5 and 32.5
    assert bracket_span(levels, currents, 29.0, 31.3) == (28.5, 32.5)
    assert bracket_span(levels[::-1], currents[::-1], 29.0, 31.3) == (28.5, 32.5)
    # below zero the same rule holds with the sign turned
    assert bracket_span([-level for level in levels], [-c for c in currents], -31.3, -29.0) == (-32.5, -28.5)


@pytest.mark.parametrize("low, high", [(27.0, 31.0), (29.5, 34.0)])
def test_bracket_span_refuses_residues_beyond_the_levels(low, high):
    levels = [27.5, 28.5, 29.5, 30.5, 31.5, 32.5, 33.5]
    with pytest.raises(MeasurementError):
        bracket_span(levels, levels, low, high)


def test_transition_span_brackets_one_transition_in_either_order():
    levels = list(np.arange(-68.5, -50.0, 2.0))
    codes = [ideal_code(level) for level in levels]
    # transition 1 at -60 uA lies between -60.5 and -58.5; transition 2 at -56 is not asked for
    assert transition_span(levels, levels, codes, 1) == (-60.5, -58.5)
    assert transition_span(levels[::-1], levels[::-1], codes[::-1], 1) == (-60.5, -58.5)
    high = list(np.arange(50.5, 69.0, 2.0))
    assert transition_span(high, high, [ideal_code(level) for level in high], 31) == (58.5, 60.5)


def test_transition_span_refuses_a_transition_outside_the_window():
    levels = list(np.arange(-56.5, -40.0, 2.0))
    with pytest.raises(MeasurementError):
        transition_span(levels, levels, [ideal_code(level) for level in levels], 1)


def test_inside_keeps_matching_entries_of_every_list():
    region = ([1.0, 3.0, 2.0, 5.0], [1.1, 3.1, 2.1, 5.1], [0, 1, 0, 2])
    assert inside(region, (2.0, 3.0)) == ([3.0, 2.0], [3.1, 2.1], [1, 0])


def ideal_residue():
    """Residues like stage 1's: d1 = 0 near +30 uA and d1 = +1 near -30 uA, trim-dependent."""
    table = np.zeros((8, 2, 32))
    for k in range(8):
        for trim in range(32):
            gain = 1.92 + 0.005 * trim
            table[k, 0, trim] = gain * (15.15 + 0.32 * k)
            table[k, 1, trim] = gain * (15.15 + 0.32 * k - 32.0)
    return table


def test_measure_backend_finds_the_span_and_the_forced_codes(monkeypatch):
    passes = []

    def simulate(run, name, levels):
        currents = 0.995 * np.asarray(levels)
        passes.append(len(levels))
        return currents, np.array([ideal_code(current) for current in currents]), 1.0

    monkeypatch.setattr(prediction, "simulate_backend", simulate)
    backend, seconds = measure_backend(None, ideal_residue())
    assert seconds == 3.0
    assert backend.first == pytest.approx(-60.0, abs=0.06)
    assert backend.last == pytest.approx(60.0, abs=0.06)
    # every residue farther from an ideal transition than the bracket reads its ideal code
    for value in ideal_residue().ravel():
        if abs(value / 4.0 - round(value / 4.0)) * 4.0 > prediction.RESOLUTION:
            assert backend.code(value) == ideal_code(value)
    # only the transitions that a figure reads are refined: two in each end
    # window (1 and 31) and those between the forced residues
    assert set(backend.transitions) == {1, 8, 9, 24, 25, 31}
    assert passes[1] == passes[2] == 2 * 6 + 4 * 2
